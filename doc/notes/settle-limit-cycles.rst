Limit cycles after power-up and after a burst at f0
===================================================

The settle bench powers the filter up with a 20 us and a 1 us supply ramp, waits 2 us, drives a ten-cycle 200 mVpp burst at f0 and then leaves the input quiet for 3 us. At four of the five corners the band-pass output never comes back to rest. The table gives the largest peak-to-peak swing of bp in the last microsecond of any run, and the bias end where it occurs.

=========  ============  ==========================  ===========================================
corner     settle_mv     worst run (IB1, IB2, ramp)  other runs above 1 mV
=========  ============  ==========================  ===========================================
tt         1114          20 uA, 12.5 uA, both        20/100 slow (51 mV), 160/12.5 fast (21 mV)
ss_cold    1182          20 uA, 12.5 uA, both        20/100 slow (199 mV), 160/12.5 (10, 25 mV)
ss_hot     501           20 uA, 12.5 uA, fast        none
ff_cold    1520          20 uA, 12.5 uA, both        20/100 (1285 mV), 160/12.5 (872 mV)
ff_hot     not measured  20 uA, 100 uA, no f0        20/12.5 (768 mV), 160/12.5 (335 mV)
=========  ============  ==========================  ===========================================

At IB1 = 20 uA and IB2 = 12.5 uA the filter locks at tt, ss_cold, ff_cold and ff_hot with 0.77 to 1.5 Vpp on bp, whichever ramp it sees, and at ss_hot the fast-ramp run still swings 0.5 Vpp at the end. At tt the cycle runs at 3.6 MHz against an f0 of 6.3 MHz and keeps its size with a five times finer time step (checked with ideal bias currents, before the board's mirrors), so it is the circuit and not the integration. The filter is stable in the small-signal sense at that bias (ac at tt gives f0 = 6.28 MHz and Q = 2.04), so this is a large-signal cycle, consistent with the DDCC's input pairs leaving their range (Design review, Review of the first cut, R1). At ff_hot and IB1 = 20 uA, IB2 = 100 uA the operating point itself is unstable: the band-pass phase rises through a 25 MHz hump, no f0 is found and the bench writes no record for that bias, so the row fails there without a figure.

Where the filter does recover from the burst, it takes 2 to 3 us at IB1 = 20 uA, IB2 = 100 uA. The last microsecond then catches the tail of that recovery, so those figures move by ten times or more with small changes of the board or of the time step (12 to 227 mV for the slow ramp at tt over four such runs). Only a faster recovery makes them repeatable.

The DDCC loop probed inside the filter shows the same weakness at low IB1: its phase margin is 37.9 deg at ff_hot and IB1 = 20 uA, and its unity-gain frequency is 5.0 (ss_hot) to 6.7 f0 (ff_cold) at that current.

Not fixed here. The fix is the DDCC's own bias and its degenerated input pairs (Architecture, Blocks and ports).

Figures: `signoff sim signoff/sasbiq.toml settle --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --samples 0` and the same for stab and bandwidth, schematic, with the bias pins fed from the board's PMOS mirrors. The ff_hot values per run are from the records that run wrote, read with the same measurement.

Outcome
-------

Three changes removed the cycles. The DDCC runs from a fixed 20 uA reference and its pairs are degenerated with split tails, which ended every cycle at IB1 = 20 uA. The re-sized CCCII then raised the largest Q, and IB1 = 160 uA, IB2 = 12.5 uA cycled at ff_cold and ff_hot (943 and 654 mV) until the DDCC's X followers got twice the current and the CCCII's followers too, which cut the lag that enhances Q there (notes on DDCC overload recovery and on CCCII phase lag and copy error). In the whole `signoff run signoff/sasbiq.toml` on commit c47b65d the settle row reads at most 0.0024 mV (ss_cold), and at the four crossing corners at most 0.012 mV (runs/crossings.md), all on the schematic.
