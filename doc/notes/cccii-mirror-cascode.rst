CCCII top-mirror cascode at ff_hot
==================================

The top mirror of the CCCII is a low-voltage cascode: XM14 (pfet_01v8_lvt, L = 0.35) has its gate on the cascode drain, and XM15 is biased from the dense diode XM9. Both stay saturated only while Vsg14 exceeds Vsd14 plus the saturation voltage of XM15. XM14 is kept short and wide because its Vsg sets the drain room of XM12, which is the binding loop device at ss_cold (84 mV above saturation at 160 uA).

At ff_hot the threshold of the short lvt PMOS falls to about 0.2 V, the window closes and XM15 leaves saturation: 175 mV at 160 uA and 41 mV at 20 uA, with XM14 24 to 31 mV short as well. The Z- source cascode XM31 copies the same bias and behaves alike. Operating points of the committed cell in the scratch deck of the loop-sizing note, schematic.

The mirror still copies within a few percent there (beta_p 1.008 and beta_n 1.029 at 80 uA, beta_err_pct 4.7 over 0.1 to 20 MHz, cccii bench at ff_hot on commit e945f46, schematic), because the triode cascode only lowers the output resistance of the Z outputs, which drive low-impedance nodes. A longer XM14 would open the window at ff_hot but costs XM12 its margin at ss_cold, so we left it. The Z- outputs read 2 to 3.5 % high at every corner (beta_n), which comes from the half-scale turn-round mirrors and could be trimmed with the width of XM28 and XM32.
