CCCII top-mirror cascode at ff_hot
==================================

The top mirror of the CCCII is a low-voltage cascode: XM14 (pfet_01v8_lvt, L = 0.35) has its gate on the cascode drain, and XM15 is biased from the dense diode XM9. Both stay saturated only while Vsg14 exceeds Vsd14 plus the saturation voltage of XM15. XM14 is kept short and wide because its Vsg sets the drain room of XM12, which is a binding loop device at ss_cold (70 mV above saturation at 160 uA).

At ff_hot the threshold of the short lvt PMOS falls to about 0.2 V and the window closes. With the first sizing (XM14 60/0.35, XM15 100/0.75) XM15 was 175 mV out of saturation at 160 uA and 41 mV at 20 uA. The mirror cascodes are now L = 0.5 for speed, which made the window worse, so XM14 went to 48/0.35 for a little more Vsg and XM15 stayed 100 um wide for a low saturation voltage. At 160 uA XM15 is still 198 mV short at ff_hot while XM14 keeps 16 mV, and the Z- source cascode XM31 behaves alike. Operating points of the committed cell in a scratch copy of the cccii bench, schematic.

The mirror still copies within 2 % there (beta_p 1.006 and beta_n 1.016 at 80 uA, cccii bench at ff_hot on commit 15db92d, schematic), because the triode cascode only lowers the output resistance of the Z outputs, which drive low-impedance nodes. A longer or denser XM14 would open the window at ff_hot but costs XM12 its margin at ss_cold. The Z- outputs read 2 to 3.5 % high in the first sizing, from the turn-round mirrors' unequal drain voltages, and XM28 and XM32 are now 2.5 % narrower to take that out (beta_n 0.993 to 1.017 over the corners).
