Reading the DDCC's headroom on its extraction
=============================================

The ddcc bench reads spare_mv on whatever netlist signoff gives it, and in signoff/sasbiq.toml that is the DDCC extracted from its GDS, where every finger is its own instance named X0, X1 and so on. A probe such as ``@m.xd.xpc1.msky130_fd_pr__pfet_01v8_lvt[vds]`` does not exist there. So the bench writes the simulator's flat listing (``listing r``) to a file in its run folder, takes the names of every MOS inside xd from it with grep, and reads Vds, Vgs and Vdsat of each at the end of the power-up transient, before the ``op`` that checks the transient. On the extraction of commit de51a60 it finds 239 MOS, of which 11 touch the tr* nets of the bias cells.

The devices left out are told apart by their voltages or their nets, so that the same deck works on both netlists:

- a diode has its gate on its drain, and Magic may name either end the drain, so a device is left out when Vgs = Vds or Vgs = 0. The tolerance is 1 mV, because the model's series resistance puts about 0.2 mV between Vgs and Vds of a bias diode at 15 uA;
- the dummies have gate, drain and source on one rail, so Vgs = 0 takes them out too;
- the triode replicas of the bias cells sit in triode by design and carry DC only. They and the diodes above them are the only devices on nets named tr*, and grep drops every listing line on such a net.

The run fails, with no figure printed, when fewer than 20 devices are read.

Traps met on the way
--------------------

- In a ``let`` line ngspice takes ``<`` and ``>`` for redirection, so ``let diode = abs(vgs) < 1e-6`` wrote a file named 1e-6 and left the vector undefined. The bench compares inside ``if`` lines, where the comparison is parsed as one.
- ``@$device[vds]`` reads ``[vds]`` as an index into the variable, and returned 1e-6. The device name needs braces, ``@{$device}[vds]``.
- A regular expression with a leading ``-E`` in a backquoted command came back empty, and ``(`` and ``|`` in the pattern did too. The bench keeps to two plain greps in one pipe.
- Scratch decks run without signoff's start-up file leave ngspice out of its HSPICE compatibility mode, and the same netlist then read XMPC2 11 mV higher at ff_hot. Every scratch figure in the DDCC notes of this release was taken again with that start-up file (SPICE_USERINIT_DIR).
