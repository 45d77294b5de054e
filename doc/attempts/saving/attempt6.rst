Saving, attempt 6: pull-up driver at a fan-out of 4.5
=====================================================

| Run | ``signoff sim signoff/sailclock.toml pulsegen --corner NAME --at code=4,8,12`` and ``benches/sweep/pulsegen_energy.py`` |
| Netlist | schematic |
| Figure | pulse generator 0.655 pJ against 0.702 pJ at tt; rising slew 207 ps at ss_m40C_1v62, so not kept |

The pull-up's gate driver at a fan-out of 4.5 instead of 3.5 (NAND 1.5 um,
first inverter 3.2/6.4 um, second 14.4/28.8 um), to cut the pre-driver's
energy. Command ``signoff sim signoff/sailclock.toml pulsegen --corner
NAME --at code=4,8,12`` and ``python3 benches/sweep/pulsegen_energy.py``,
schematic. The macro bench was not run on this variant.

| Pulse generator at tt_27C_1v80, code 8 | 0.655 pJ against 0.702 pJ |
| Rising slew at ss_m40C_1v62 | 207 ps against 191 ps, over the 200 ps limit |
| Tank charge a cycle at mid-rail | negative at codes 4 to 12 at every corner, so the balance at ss_m40C_1v62 moves beyond code 15 |

The slower pull-up turn-on lengthens the rising lead, which both slows the
rising edge and takes more charge from the tank. The variant was not kept.
