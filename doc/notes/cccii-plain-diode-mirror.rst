CCCII mirrors without a diode-side cascode
==========================================

A plain diode is saturated by construction, so taking the cascode off the diode side of each mirror looked like the way out of the low-voltage cascode's window at ff_hot (CCCII mirror cascodes and their bias). The copies kept their cascodes, with gates from a replica stack at IB/16 (a diode replica of the mirror device under a diode replica of the copy's cascode), which puts each copy's drain at its diode's Vgs. The headroom came out as hoped. The diode XM14 has Vsg14 - Vdsat14 = 44 mV at ff_hot and 20 uA at 96/0.35 and 56 mV at 64/0.35, and its copies see the same.

The copy gain did not. A diode takes the signal current as (gm + gds) v, while a cascoded copy gives back only gm v, so each mirror loses gds/gm. The pfet_01v8_lvt at L = 0.35 is a poor device for that. As a diode it reads gds/gm = 0.10 at tt and 95 uA and 0.26 at ff_hot and 29 uA, where its Vds is only 146 mV. The nfet_01v8_lvt at L = 0.25 reads 0.02. With every mirror a plain diode the Z gains fell to beta_p = 0.906 and beta_n = 0.825 at tt (cccii bench), and a gain error that moves with the corner and the current can be trimmed out nowhere. CCCII1's Z- returns its X current to vcm, so return_balance would take the whole of that error. A longer PMOS fixes gds/gm (0.05 at L = 0.5, 0.03 at L = 0.75) but raises Vsg14 by 80 to 110 mV at ss_cold, which XM12 cannot give.

The next attempt kept the plain diode and made the copies' cascode gates follow it. casp came from a diode replica of the copy's cascode with its source on top, carrying 1/16 of the top mirror's current from a copy of the rn mirror, so that the copy's drain follows the diode's drain in signal as well as in bias. The gains came back (beta_p 1.007, beta_n 1.022 at tt), but casp then carries the signal across the gates of the large cascodes from a 5 uA diode, and the Y-to-Z+ and Y-to-Z- phases at 10 MHz and 80 uA fell from -3.04 and -4.30 to -4.42 and -6.35 degrees. A replica at 1/8 of the mirror current closes a positive loop of that gain through top, and with it the X current did not settle at 20 uA.

With only the NMOS mirrors as plain diodes the Z paths got slower, not faster (Y to Z- at 10 MHz and 40 uA -6.74 against -6.47 degrees), and beta_n fell to 0.969, so that was dropped as well. The committed cell keeps the low-voltage cascodes, and row cccii_headroom stays missed at ff_hot.

Figures: the cccii bench and scratch copies of it that print operating points and gm and gds of single devices (``signoff sim`` on a scratch configuration that includes signoff/sasbiq.toml), on the cell of commit 041e686 with each change, schematic, tt and ff_hot.
