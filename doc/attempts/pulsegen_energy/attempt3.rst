Pulse generator energy, attempt 3: the running clock through two gates
======================================================================

| Run | ``make energy`` (``benches/sweep/pulsegen_energy.py --corner tt_27C_1v80 --code 8``) |
| Netlist | schematic pulse generator and pre-driver, extracted core |
| Figure | 0.353 pJ a cycle at tt_27C_1v80, code 8; the committed design |

The pulse generator as committed with the capacitive trim:

- the running clock passes the front NAND and the gate NOR only, and the
  synchroniser is clocked only while pd or its own state is set;
- a line of nine minimum stages at L = 0.15 um, one of them doubled;
- the window closes taken from the gate drivers (``up_shut``, ``dn_shut``),
  so that no line stage is spent on them;
- one trim stage with binary-weighted loads in place of four starved stages.

Split: front gate 0.040 pJ, delay line 0.105, trim 0.064, the four command
NANDs with the gate drivers' inputs they charge 0.145. The pre-driver spends
2.02 pJ against the release's 2.12 pJ at the same code (harness run of the
pulse generator bench with the supplies split, same corner).

The commands and the trim are the large parts. The commands charge the first
stage of each gate driver, which at the chains' fan-out of 4 to 5 is 2 to
15 um of gate, and the trim stage charges between 2 and 17 loads of 1.4 fF
on every cycle. A minimum command NAND driving a smaller first stage (attempt
4) costs slew at ss_m40C_1v62. The budget is missed by 0.05 pJ.
