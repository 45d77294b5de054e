Rows missed at the slow corners: recorded attempts
==================================================

The function, duty, wake and slew rows are met at tt_27C_1v80 and
ff_100C_1v98 (slew and duty also at one of the ss corners) and missed at
ss_m40C_1v62 or ss_100C_1v62. All four misses come from the rising window,
whose edges pass through long-channel buffers that do not track the delay line.
Each attempt below was judged with
``signoff sim signoff/sailclock.toml pulsegen --corner C`` (code 8, schematic).

Attempt 1
---------

The committed cut: rising-window start buffer at L = 0.25 um, end buffer at
L = 0.299 um, command buffer at L = 0.219 um.

| Corner | Rising window | Gate swing | Rising slew |
| tt_27C_1v80 | 98 ps | 77% of VDD | 186 ps |
| ss_m40C_1v62 | none | 29% of VDD | 130 ps |
| ss_100C_1v62 | 151 ps | 81% of VDD | 247 ps |
| ff_100C_1v98 | 128 ps | 90% of VDD | 163 ps |

The macro bench on this cut gives function_ok = 0 at both ss corners (code 0
and tank +55.7% at ss_m40C_1v62, code 7 and tank -20.9% at ss_100C_1v62).

Attempt 2
---------

All three buffers at L = 0.27 um, so that the window's two edges slow alike:

| Corner | Rising window | Gate swing | Rising slew |
| tt_27C_1v80 | 43 ps | 58% of VDD | 99 ps |
| ss_m40C_1v62 | none | 13% of VDD | 130 ps |
| ss_100C_1v62 | 76 ps | 62% of VDD | 121 ps |
| ff_100C_1v98 | 93 ps | 81% of VDD | 175 ps |

The window still collapses at ss, -40 C and is now too short at typical, so the
cut of attempt 1 was kept. The next attempt is the one in ``doc/failures.rst``:
window edges from short-channel stages of one structure.
