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
| R3  | TG edge asymmetry puts the untrimmed tank     | critical | PMOS wider than the NMOS; trim moves only the   | function_ok needs a final code of 1 to 14;     | yes      |
|     | beyond the trim range                         |          | falling window's start                          | tank_untrimmed row from the model bench        |          |
+-----+-----------------------------------------------+----------+-------------------------------------------------+------------------------------------------------+----------+
| R4  | Binary footer legs give a non-linear trim     | major    | Four series current-starved stages, stage i     | Pulse generator bench at codes 0 to 15         | yes      |
|     | whose window falls with the code              |          | adds 2^i LSB when its bit is low                |                                                |          |
+-----+-----------------------------------------------+----------+-------------------------------------------------+------------------------------------------------+----------+
| R5  | Tank error stack over 4%                      | major    | 10 kOhm and 2 pF low-pass before the comparator,| tank_calibrated row in the model bench, five   | yes      |
|     |                                               |          | waits scaled to settle each bit to 0.1 LSB      | samples at four corners; logic bench's         |          |
|     |                                               |          |                                                 | boundary cases                                 |          |
+-----+-----------------------------------------------+----------+-------------------------------------------------+------------------------------------------------+----------+
| R6  | A kit clock buffer at the bench input skews   | critical | Each device gets a 50 ps PWL edge through       | Duty row at four corners, duty at clk_in       | yes      |
|     | the duty by itself                            |          | 50 Ohm                                          | printed beside it                              |          |
+-----+-----------------------------------------------+----------+-------------------------------------------------+------------------------------------------------+----------+
| R7  | Running clocks in power-down cost tens of uA  | critical | Front gate blocks clk_in after the latch gate   | pd_current row at ff_100C_1v98 with both       | yes      |
|     |                                               |          | closes; the search gates its own clock and      | clocks running, the code held in the stock     |          |
|     |                                               |          | stops its free-running registers in pd          | flow's gate-level netlist                      |          |
+-----+-----------------------------------------------+----------+-------------------------------------------------+------------------------------------------------+----------+
| R8  | pd during a search decides against a vmid     | major    | pd aborts the search and keeps the last code;   | Logic bench cases: 100 ns pd in the last       | yes      |
|     | still recovering                              |          | RECOVER = 150 cycles before the next search     | cycle of the MSB's wait, start during the      |          |
|     |                                               |          |                                                 | recovery count                                 |          |
+-----+-----------------------------------------------+----------+-------------------------------------------------+------------------------------------------------+----------+
| R9  | Reversed trim legs are not caught by a well   | major    | Fault replaced by a divider drawn at half its   | Fault entry on tank_calibrated; logic bench    | yes      |
|     | centred design                                |          | upper length                                    | case with a window that falls with the code    |          |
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

Review of the first cut
-----------------------

These findings came from the first cut's macro bench and waveforms. "Exists"
says whether the covering test or run is built; a row that is built but unmet
stands in ``signoff/pending`` with its figure.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 22 8

   * - ID
     - Failing case
     - Fix
     - Covered by
     - Exists
   * - R12
     - The search ended on a dead code and decided on an unsettled tank
     - Every code gives a falling window at tt, ss_100C_1v62 and ff_100C_1v98,
       and the trim delay falls with the code at four corners. The tank's
       time constant is fitted on a step at the found code: 51 to 65 ns above
       the calibrated level in the macro bench, 67 to 91 ns from mid-rail by
       hand. The search waits 32, 26, 20 and 13 cycles of cal_clk for its four
       bits (3.5, 2.9, 2.2 and 1.4 times the slower 91 ns), and the bench
       measures 280 ns after done
     - Rows tank_transistor and pulsegen_window (codes 0, 7, 8, 15);
       tank_tau_ns printed by the macro bench
     - yes
   * - R13
     - Window edges came through long-channel buffers that did not track the
       line
     - Every edge is a tap of one line of minimum-length stages; each window
       is formed in a small NAND or NOR and carried by two inverters at a
       fan-out of 3 to 4.5
     - Rows pulsegen_swing, pulsegen_window, rising_window, overlap
     - yes
   * - R14
     - Wake figures came from a 60 ns record started from a forced tank
     - The wake deck starts from the calibrated tank with the found code,
       holds pd for 100 ns and releases it at three phases of clk_in. Wake
       needs 20 good cycles in a 120 ns record, so a pass found only at the
       end of the record fails
     - Wake row at four corners; measure.py test of a pass only at the
       record's end
     - yes
   * - R15
     - Start-up from 0 V was never shown
     - A start-up bench (benches/macro/startup.py) ramps the supply from 0 V
       with pd held, releases pd at 18 us and runs a search. The precharge's
       NMOS is now a 2 um LVT device, so the divider sets the settling
     - Rows startup and startup_first_decision at four corners
     - yes
   * - R16
     - Window close and last-stage turn-on rested on unlike paths
     - The close is a fixed two stages after the tap that turns the last stage
       on, through gate drivers of the same stage count
     - Row overlap at four corners; backflow_fc printed by the macro bench
     - yes
   * - R17
     - No row used the block benches
     - A row on each block bench
     - Rows comparator_decisions, comparator_offset (5 samples),
       divider_mismatch (5 samples), precharge_error and the pulse-generator
       rows
     - yes
   * - R18
     - The saving row is out of reach by analysis
     - The lock records it; the design aims at the bound's point
     - Saving row at four corners; attempt 4 in doc/attempts/saving.rst
     - yes
   * - R19
     - The reference was rise-limited
     - ``make reference`` sweeps P/N and taper for least energy at the macro's
       worse-edge slew and records the sweep (doc/reference_sweep.rst)
     - Row slew_match
     - yes
   * - R20
     - Last stage three times the reference's; no measured energy split
     - Last stage 156 um at L = 0.16 um and 47 um; per-group supply pins; the
       bench prints each group's energy and the overshoot
     - Active-power row; energy lines at four corners
     - yes
   * - R21
     - Turn-on before the close through unlike paths
     - As R16; the overlap is a count of line stages
     - Row overlap at four corners
     - yes
   * - R22
     - The trim's earliest start could open the falling window while the
       pull-up conducts
     - The last stage's halves turn off at tap 2, so the falling gap at code
       15 is 91 ps at ff_100C_1v98; the trim only adds delay after it
     - Row falling_gap at code 15, four corners
     - yes
   * - R23
     - Untrimmed balance moved beyond the trim range
     - The range and LSB were set from the tank charge a cycle at mid-rail
       against the code at four corners (pulse generator bench)
     - tank_transistor row; tank_untrimmed and trim_code from the model bench
       at four corners; the model bench prints the window at codes 0, 1, 7,
       8, 14 and 15
     - yes
   * - R24
     - A 1 MOhm divider cannot close the power-down budget
     - Pull-up length 0.16 um from the measured leakage against drive sweep
       (benches/sweep/pullup_length.py); divider kept at 500 kOhm; RECOVER =
       150 cycles, 5 x 144 kOhm x 2 pF at ss_100C_1v62. The wake deck prints
       the power-down current of each block group
     - pd_current row; pd_pulsegen_ua, pd_predriver_ua, pd_core_ua,
       pd_sense_ua and pd_bench_logic_ua printed by the macro bench
     - yes
   * - R25
     - The search is long at transistor level
     - Each bit's wait is scaled to its step, and the planted circuit fault
       runs on the pulse generator bench. The macro bench searches on the
       model at ss and ff and holds the model's code on transistors from the
       model's settled tank; one full transistor search stays at tt
     - CI time printed by .ci/run
     - yes

Review of the release and of the revised timing plan
----------------------------------------------------

These findings came from a review of the release (logs of a clean CI run,
waveforms of the pulse-generator bench at ss_m40C_1v62 and a metered copy of
the tt deck) and of the revised timing and trim plan. Severity follows the
review.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 22 8

   * - ID
     - Failing case
     - Fix
     - Covered by
     - Exists
   * - R26
     - Low trim codes were a race at ss_m40C_1v62: code 1 gave no falling
       window and codes 0 to 7 were not monotonic
     - One trim stage with binary-weighted loads, driven from the front gate's
       output. At code 0, ss_m40C_1v62 the start crosses mid-rail 762 ps after
       the falling clk_in edge, 238 ps before the next edge (pulse-generator
       bench); every code is live and the falling window grows with the code
       at four corners and the four crossings (the trim table)
     - Rows trim_step, pulsegen_window and pulsegen_swing (codes 0, 7, 8,
       15) at four corners
     - yes
   * - R27
     - Trim weights not binary, and a truncating search left up to one step
       of residue
     - Weights binary by construction (1, 2, 4 and 8 equal loads); the
       comparator reads a divider tap half a step above vmid
     - Rows trim_step, tank_step, tank_calibrated and tank_transistor; the
       model bench prints the error stack
     - yes
   * - R28
     - Duty up to 53.1% at ss_m40C_1v62 from a NAND turn-on against a NOR
       turn-on
     - Both halves turn on through a NAND from complementary taps (8 and 9),
       the pull-down's driver one stage longer
     - Row pulsegen_duty at codes 0, 7, 8 and 15, four corners; duty row
     - yes
   * - R29
     - Energy lost in the floorplan and the tapers: 25 fF of wire on each gate
       net, 69 fF on the drawn out rail, and driver chains at a fan-out of 2.7
       to 3 with every PMOS at L = 0.18 um
     - The pre-driver is drawn in the core and its chains are tapered at
       about 4. The drive energy at tt is 6.28 pJ a cycle on the extracted
       core (pulse generator 0.41, pre-driver 1.74, core 4.09 pJ), against
       6.54 pJ before and the budget of 5.81 pJ. The tank's share of the
       spine's charge is 12.8%
     - Energy lines and tank_share_pct printed by the macro bench at four
       corners; ``make drive``; pending row drive-energy
     - yes
   * - R30
     - The tank's time constant was fitted inside the step deck's own start-up
     - The measured deck loads the code and runs ten cycles before it
       releases the tank 3% above its balance, and the fit starts three filter
       time constants later; SETTLE follows the slowest corner as measured
     - tank_tau_ns printed by the macro bench at four corners
     - yes
   * - R31
     - A comparison at the code above the result cannot round
     - Every strobe compares against the divider tap half a step above vmid;
       no extra comparison
     - Logic-bench cases at a residue just under and just over half a step
       and at both end codes
     - yes
   * - R32
     - Moving only the last stage of each gate driver into the core leaves
       the long crossing on the stage before it
     - The whole pre-driver is drawn in the core beside the devices it
       drives, on its own supply pin (vdd_pre). Extracted, the gate nets
       carry 32.4 fF (up_n), 12.5 fF (dn), 5.5 fF (win_r) and 6.9 fF (win_fb),
       most of it the devices' own straps. The pulse generator's eight outputs
       reach the core's pre-driver edge, and each keeps a 1.5 fF estimate
       until the pulse generator is drawn
     - LVS and extraction of the core's configuration; energy lines at four
       corners
     - yes
   * - R33
     - The gate budget is below what the power-down and slew rows allow
     - The pull-up stays at 156 um and L = 0.16 um. Chain PMOS that are on in
       power-down take L = 0.15 um, and those that are off take L = 0.18 um
     - pd_current row at ff_100C_1v98; slew row at four corners
     - yes
   * - R34
     - The release column counted the out rail twice
     - The out rail is 2 um of metal 3 for 5.8 mA rms at ff_100C_1v98 and
       keeps 2 um from vdd. Its extracted capacitance stays at 68.6 fF
       (35.9 fF to vdd), because most of it lies between the pull-up's own
       drain and source strips. The bench prints the rail's energy apart
       (energy_rail_pj) from that capacitance and the tank's share
     - energy_rail_pj and rail_ff printed by the macro bench
     - yes
   * - R35
     - Half the tank array was dummy units
     - The ring of 22 dummies is gone, since nothing matches against the
       tank, and no capm or density rule that the kit's DRC decks run needs
       one. The core is 117.8 by 109.5 um (12,894 um2), against 164.6 by
       156.6 um (25,776 um2) before
     - The core's configuration (DRC, LVS, area); core_slew and the macro
       rows on the extracted core
     - yes
   * - R36
     - The datasheet's 20 C re-search interval rested on the ss, 1.62 V rate
       alone and does not hold at ff, 1.98 V, cold
     - The interval is withdrawn: search after any change of supply or
       temperature
     - Datasheet, Modes
     - yes
