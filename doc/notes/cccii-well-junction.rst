Deep n-well junction of the CCCII loop NMOS
===========================================

XM10 and XM12 sit in isolated p-wells with the body on the source, so each source node carries the junction between its p-well and the deep n-well, which is tied to vdd. The kit models that junction as sky130_fd_pr__model__parasitic__diode_pw2dn. sky130_fd_pr__diode_pw2nd_05v5 is the n+ diffusion to p-well diode and has about 2.4 times the capacitance for the same area and perimeter, so it is the wrong stand-in.

With pw2dn instances on yn and x, `signoff sim signoff/sasbiq.toml cccii` on the first draft of the cell was still in its power-up transient at ff_hot after eight minutes, and the other corners reported X currents that did not settle. A 3 ns step-response deck of the cell at tt took sub-picosecond steps with either diode in place and finished in seconds without them (schematic). The cell therefore carries capacitors to vdd instead, with the pw2dn area and perimeter values at the junction's reverse bias for a p-well 1 um larger than each device on every side: 10.4 fF on yn and 47.5 fF on x.

Once the core is drawn the extraction replaces these estimates with the real well geometry.
