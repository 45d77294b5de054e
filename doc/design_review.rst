Design review findings
======================

The plan was reviewed before any circuit was designed, by reading and
arithmetic only. Each finding below names the case that failed, its severity,
what changed, and the test or run that covers it now. "Not built" means the
covering part does not exist yet and stands in ``signoff/pending``.

+-----+-----------------------------------------------+----------+-------------------------------------------------+------------------------------------------------+----------+
| ID  | Failing case                                  | Severity | Fix                                             | Covered by                                     | Exists   |
+=====+===============================================+==========+=================================================+================================================+==========+
| R1  | Saving at equal slew is zero or negative with | critical | Sweep of gate width, gating, window and last    | Feasibility sweep (three attempts in           | yes      |
|     | the first-cut sizes; TG gates and a larger    |          | stage before sizing; the row stays binding and  | doc/attempts/saving.rst); saving row at four   |          |
|     | last stage cost more than is recovered        |          | pending until met                               | corners in the macro bench                     |          |
+-----+-----------------------------------------------+----------+-------------------------------------------------+------------------------------------------------+----------+
| R2  | Slew over 200 ps at the ss corners            | critical | Last stage and gate sized at the ss corners,    | Slew row at four corners, rise and fall        | yes      |
|     |                                               |          | spine as four RC sections                       | printed apart; two-step edge test of           |          |
|     |                                               |          |                                                 | measure.py                                     |          |
+-----+-----------------------------------------------+----------+-------------------------------------------------+------------------------------------------------+----------+
| R3  | TG edge asymmetry puts the untrimmed tank     | critical | PMOS wider than the NMOS; trim moves only the   | function_ok needs a final code of 1 to 14;     | partly   |
|     | beyond the trim range                         |          | falling window's start                          | tank_untrimmed row needs the model (not built) |          |
+-----+-----------------------------------------------+----------+-------------------------------------------------+------------------------------------------------+----------+
| R4  | Binary footer legs give a non-linear trim     | major    | Four series current-starved stages, stage i     | Pulse generator bench at codes 0 to 15         | yes      |
|     | whose window falls with the code              |          | adds 2^i LSB when its bit is low                |                                                |          |
+-----+-----------------------------------------------+----------+-------------------------------------------------+------------------------------------------------+----------+
| R5  | Tank error stack over 4%                      | major    | 10 kOhm and 2 pF low-pass before the comparator,| tank_calibrated row in the model (not built)   | no       |
|     |                                               |          | SETTLE = 16                                     |                                                |          |
+-----+-----------------------------------------------+----------+-------------------------------------------------+------------------------------------------------+----------+
| R6  | A kit clock buffer at the bench input skews   | critical | Each device gets a 50 ps PWL edge through       | Duty row at four corners, duty at clk_in       | yes      |
|     | the duty by itself                            |          | 50 Ohm                                          | printed beside it                              |          |
+-----+-----------------------------------------------+----------+-------------------------------------------------+------------------------------------------------+----------+
| R7  | Running clocks in power-down cost tens of uA  | critical | Front gate blocks clk_in after the latch gate   | pd_current row at ff_100C_1v98 with both       | yes      |
|     |                                               |          | closes; the search gates its own clock; the     | clocks running                                 |          |
|     |                                               |          | power-down deck holds the code in kit flops     |                                                |          |
+-----+-----------------------------------------------+----------+-------------------------------------------------+------------------------------------------------+----------+
| R8  | pd during a search decides against a vmid     | major    | pd aborts the search and keeps the last code;   | Logic bench case (not built)                   | no       |
|     | still recovering                              |          | RECOVER = 128 cycles before the next strobe     |                                                |          |
+-----+-----------------------------------------------+----------+-------------------------------------------------+------------------------------------------------+----------+
| R9  | Reversed trim legs are not caught by a well   | major    | Fault replaced by a divider drawn at half its   | Fault entry on tank_calibrated (not built)     | no       |
|     | centred design                                |          | upper length                                    |                                                |          |
+-----+-----------------------------------------------+----------+-------------------------------------------------+------------------------------------------------+----------+
| R10 | Measuring right after done overstates the     | minor    | Measurement starts 70 ns after done; drift is   | measure.py drifting-tank test; function_ok     | yes      |
|     | saving while the tank still moves             |          | printed and limited to 0.2% of VDD              |                                                |          |
+-----+-----------------------------------------------+----------+-------------------------------------------------+------------------------------------------------+----------+
| R11 | CI time                                       | minor    | Faults aimed at the typical-only row            | CI time printed by .ci/run                     | yes      |
+-----+-----------------------------------------------+----------+-------------------------------------------------+------------------------------------------------+----------+

Second review
-------------

+----+-----------------------------------------------+-------------------------------------------------+------------------------------------------------+
| ID | Failing case                                  | Fix                                             | Covered by                                     |
+====+===============================================+=================================================+================================================+
| S1 | The saving row passes against a reference     | The macro bench prints both worse-edge slews    | Project row slew_match at tt_27C_1v80          |
|    | faster than the macro once the macro slows    | and their mismatch (slew_match_pct)             |                                                |
+----+-----------------------------------------------+-------------------------------------------------+------------------------------------------------+
| S2 | Releasing pd just before clk_in falls can     | pd reaches the latch gate through two flops on  | Project row wake_first_pulse: pulsegen_pd      |
|    | send a runt pulse or leave the latch          | the front-gated clock; the front gate closes    | released at six phases, four corners; the      |
|    | metastable                                    | only after the latch has closed                 | macro wake deck releases 300 ps before a fall  |
+----+-----------------------------------------------+-------------------------------------------------+------------------------------------------------+
| S3 | The pre-driver sees raw pd and clk_in and can | driver_pre takes timed commands (drive_up,      | Port list of driver_pre; pulsegen bench        |
|    | cut the high phase short                      | drive_dn) from the pulse generator and alone    |                                                |
|    |                                               | drives up_n and dn                              |                                                |
+----+-----------------------------------------------+-------------------------------------------------+------------------------------------------------+
