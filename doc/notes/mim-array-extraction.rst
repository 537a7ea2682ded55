MIM array wiring on extraction
==============================

C1 and C2 are drawn as a 6 x 7 array of 36.8 um cap_mim_m3_1 units, the 20 active ones inside a ring of dummies, with C1 on the four central places of rows 2 and 4. The kit's generator clamps w and l at 30 um unless wmax and lmax are passed, so the script passes both at 36.8 um. Magic's full rules and the kit's KLayout deck (sky130A_mr.drc) accept the 36.8 um unit with no violation.

The first cut used the generator's default top-plate contact, a via3 array and met4 over the whole cap, and one met3 plane under the whole array. On extraction C1 rose by 5.4% and C2 by 5.1%, which would lower f0 by about 5%. Nearly all of it is met4 over met3 inside each unit. Magic's sky130 rules keep the MIM layer out of the plane order between met3 and met4, so they count the top-plate met4 against the bottom plate as wiring, although the MIM top plate lies between the two and the device model already holds the unit's whole capacitance. The 2 um met4 channels over the met3 plane added a further 0.3% of real wiring.

We now draw the top-plate contact at 20% coverage (ccov 20, a strip 7.3 um wide down the middle of each unit), and the rows of bottom plates are joined on met3 only at the end of each row gap that carries no channel, so no channel runs over met3. The MIM top plate's spreading resistance out to the strip is not in the kit's extraction rules and is not simulated. `draw_sasbiq_caps 100` still draws the full contact.

======================  =========  =========  ==========  =============
version                 C1 (pF)    C2 (pF)    C2 / C1     view
======================  =========  =========  ==========  =============
schematic               10.922     43.690     4.000       schematic
full contact, plane     11.516     45.907     3.987       extracted
20% contact, plane      11.150     44.413     3.983       extracted
20% contact, no plane   11.109     44.310     3.989       extracted
======================  =========  =========  ==========  =============

Figures: `signoff sim` of an AC deck at 1 MHz on the cell alone, at tt, from a scratch analog configuration of sasbiq_caps with the schematic's twenty units, each version rebuilt and checked clean with `signoff run --only drc,lvs` first. At ss_cold the last version gives 12.428 and 49.585 pF (schematic 12.241 and 48.965), and at ff_hot 9.858 and 39.304 pF (schematic 9.671 and 38.684).
