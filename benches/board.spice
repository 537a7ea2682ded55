* sasbiq test board: sources, bias pins and next-stage loads

* mid-rail and input, with mid following vdd so that a ramped supply powers up the whole board
emid mid 0 vdd 0 0.5
rvcm mid vcm 50
rvin src vin 1k

* Bias pins fed from PMOS mirrors at vdd, as a bias DAC would. The reference
* diodes hang on their own supply, which follows vdd, so the supply power counts
* only the delivered IB1 and IB2. The bench currents rise with vdd and never
* pull their diode below ground while it is still off.
eref vref 0 vdd 0 1
bref1 ref1 0 i = {ib1} * v(vdd) / {vdd} * (1 - exp(-max(v(ref1), 0) / 0.025))
bref2 ref2 0 i = {ib2} * v(vdd) / {vdd} * (1 - exp(-max(v(ref2), 0) / 0.025))
xref1 ref1 ref1 vref vref sky130_fd_pr__pfet_01v8 w=320 l=4 nf=8 ad=46.4 as=58 pd=322.32 ps=402.9   ; long and wide for 2 % at 0.3 V of headroom
xout1 ib1 ref1 vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=4 nf=8 ad=46.4 as=58 pd=322.32 ps=402.9
xref2 ref2 ref2 vref vref sky130_fd_pr__pfet_01v8 w=320 l=4 nf=8 ad=46.4 as=58 pd=322.32 ps=402.9
xout2 ib2 ref2 vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=4 nf=8 ad=46.4 as=58 pd=322.32 ps=402.9

* next-stage loads
cload_lp lp 0 0.5p
cload_bp bp 0 0.5p
cload_hp hp 0 0.25p
