Design review
=============

The plan's review worked concrete cases through the plan with only the specification beside it and
kept the faults it could show (rows 1 to 7). A second reading of the plan and the specification, with
nothing simulated, added four cases (rows 8 to 11); each held for the plan and is fixed as below.
The switched logic supply changed the architecture, so it was reviewed in the same way, with the
specification and the new plan only, and with sub-second ngspice runs of single kit cells and devices
(rows 12 to 14). The differential chopped mode was reviewed in the same way before it was built
(rows 15 to 23). Building it changed five points of that plan (the switch wells sit on the park node
rather than on ref, the test mux lifts only XPH1's well, held2's hold keeps its well on out, the chopper's
decode, and sample2's own isolation gate), and these changes were reviewed once more with the
specification and the changed plan only (row 24). Each row below gives the failing case, its severity, the
fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The ADC's 1 pF, starting at the opposite full scale, shares charge with the held sample after
       ready and reads a gain of -8.26.
     - serious
     - The ADC's sampling capacitor sits on held while sample (equal to track) is high and is released
       on the hold edge.
     - chain bench (ADC switch on sample, 1 pF reset to the opposite full scale), rows function_tt and
       function.
   * - 2
     - rppd units at w = 0.5 um give a ratio 3-sigma of 1.0 %, so the gain misses -9.9 at tt and fast_hot.
     - serious
     - Units of 10 kohm at w = 2 um, l = 77.115 um (khobridge/passives.py).
     - gain bench, row gain, 20 samples at every corner.
   * - 3
     - Equation 4.30 of "Noise and Its Analysis" prints the op-amp term with the noise gain not squared,
       which would put the model 1.3 to 1.5 dB low.
     - serious
     - The model squares the noise gain.
     - tests/test_model.py (a plain inverting RC with a known source at the non-inverting input
       needs the squared noise gain); model bench, row model_agreement at tt.
   * - 4
     - vdda arrives after vddd with en high, and ready rises over a dead sample.
     - serious
     - bias_good from the bias generator, shifted down and synchronised. PRECHARGE ends only after its
       count and bias_good. A low bias_good returns to SLEEP from every later state.
     - seq bench (row seq_bench, scenarios bias_late and bias_drop); late_vdda bench (vddd, rst_n and en up, vdda ramping
       40 us after en), row late_vdda_ready at every corner.
   * - 5
     - Flops clocked in SLEEP draw about 40 % of the sleep bar, and a d_cosim sequencer draws nothing.
     - serious
     - A clock gate (sg13g2_lgcp_1) stops every flop but the en synchroniser in SLEEP. Currents are
       measured with the logic as its gate netlist on the kit's cells. The gate alone left 2.68 uA of
       cell leakage at fast_hot, so the sequencer's rail is now switched off in SLEEP (rows 12 to 14).
     - power bench, rows sleep (fast_hot) and active (tt).
   * - 6
     - In step mode inj and track fall together, and the plate's return moves the held step by half.
     - minor
     - inj stays 1 through HOLD and returns to vcm only in SLEEP.
     - seq bench (row seq_bench, scenario step); test_modes bench, row tm_step.
   * - 7
     - tmode and atb_sel moved while ready is high dump the idle test bus onto held.
     - minor
     - tmode and atb_sel are registered on leaving SLEEP and held until SLEEP.
     - seq bench (row seq_bench, scenario pins).
   * - 8
     - vdda arrives 40 us after en, the 16 PRECHARGE cycles have already run out, and PRECHARGE ends
       2 to 3 us after bias_good rises, leaving up to 38 mV on Cf.
     - serious
     - The PRECHARGE count restarts in every cycle in which the synchronised bias_good is low, so the
       op-amp always gets 16 cycles after the bias is up.
     - seq bench (row seq_bench, scenario bias_late).
   * - 9
     - The bias_good synchroniser is frozen at 1 by the clock gate in SLEEP, so the next wake-up aborts
       and can loop when the bias starts within 2 us.
     - serious
     - The synchroniser is cleared on the way into SLEEP, and a low bias_good aborts only the states
       after PRECHARGE.
     - seq bench (row seq_bench, scenario rewake).
   * - 10
     - The held node follows the filter while tracking, so the band-entry time can pass although ready
       comes after 100 us.
     - serious
     - wakeup_us is the later of the final band entry and the rising edge of ready, both from en.
     - tests/test_settle.py (late ready, band entry after the hold edge); chain bench.
   * - 11
     - No bench runs the short or step test mode on transistors, so swapped inj lines or a dead input
       short pass every row.
     - serious
     - A transistor bench wakes the whole circuit in normal, step and short modes and moves vtest
       during a normal wake-up.
     - test_modes bench, rows tm_step (sign and size), tm_short_rejection, tm_vtest_coupling,
       tm_step_atb and tm_short_atb.
   * - 12
     - The header and its decoupling are sized at slow_cold, but the only bench that held them ran at
       tt and fast_hot and printed currents only. A clock edge takes about 0.3 pC and the cells give
       under 1 pF, so with the capacitor left out vddd_seq falls about 0.35 V at every edge and every
       row still passes.
     - serious
     - 16.7 pF of thick-oxide NMOS capacitors on vddd_seq in khobridge_logic_switch (a first 10 pF
       left 0.953 of vddd at fast_hot). The rail bench (the routed logic and the header) and the power
       bench (the whole circuit) run at every corner. The rail bench prints the lowest vddd_seq at an
       awake clock edge and the rail's rise time, and the power bench en to pwr at the level shifter's
       output.
     - rail bench, rows rail_min (at least 0.95 of vddd) and rail_up (at most 1 us), and power bench,
       row pwr_delay, at every corner, beside sleep and active. The planted fault
       logic_switch_no_decap (decoupling left out) must fail rail_min.
   * - 13
     - The sleep estimate left out the running clock (0.16 to 0.25 uA of crowbar current with 5 ns
       edges) and the decap cells that a stock flow puts into free sites (about 0.3 uA at fast_hot).
     - minor
     - The always-on logic is budgeted at 1.0 uA with the clock running. The power control's macro
       takes fill cells only.
     - power bench, row sleep at fast_hot, measured before the first wake-up and after one.
   * - 14
     - With the switch_on and live flops written as edge events, an en pulse of one cycle raises
       switch_on, then live after en_sync has fallen, and the rail stays on (3.2 uA) until the next en.
     - minor
     - Both flops follow levels: switch_on takes en_sync or live, and live takes en_sync and switch_on.
     - seq bench on the RTL and the gate netlists (row seq_bench, scenarios pulse, switch_edge, drop,
       reset_asleep and reset_awake): en pulses of one, two and three cycles, en dropping on the switch-on edge and in
       every state, with live and switch_on both low two edges after en_sync falls and no isolated
       output at 1 while live is 0.
   * - 15
     - At slow_cold out slews at 0.93 V/us into 72.5 pF of Miller capacitance, so a 2.1 V phase change
       in four cycles of PRECHARGE2 hands Cf over 40 to 70 mV off and SETTLE2 leaves 1.5 to 2.5 mV.
     - serious
     - PRECHARGE2 is 6 cycles. The phase B hold edge comes about 95.5 us after en.
     - chain_diff bench, row diff_wakeup (at most 100 us, both captured samples within 1 mV of their
       settled values) at every corner; model bench, row model_settle_residual_b.
   * - 16
     - With the park plate on ref, Cf's pre-charge current through the bridge's 1 kohm into the
       non-inverting input is a positive feedback path, and its right-half-plane zero takes the
       pre-charge margin to about 55 to 59 degrees.
     - serious
     - khobridge_ref_buffer, a unity-gain follower of ref, drives the park plate in the differential
       mode. In the single-ended mode the buffer is off and the plate sits on vcm through a switch in
       the buffer cell.
     - loop_diff bench (both phases, tracking and pre-charge, and the buffer's own loop), row pm_diff at
       every corner; the same bench at the crossings on the schematic, in the crossings notes.
   * - 17
     - Short mode with chop = 1 ties the mid tap to ref, a bridge output, so bridge current flows and
       the difference reads about 0.98 vd.
     - serious
     - In short mode the chopper keeps ref on vcm in both phases.
     - test_modes_diff bench, row tm_short_rejection_diff (at most -40 dB).
   * - 18
     - At 3.0 V, with the common mode 50 mV below vcm and vd = 100 mV, held reaches the op-amp's lower
       limit and held2 - held spans 2.1 V.
     - serious
     - The differential full scale is vd within 90 mV with the bridge's common mode within 30 mV of vcm.
       The common-mode row runs at vd = 0.
     - chain_diff bench at vd = +90 and -90 mV (rows diff_function and diff_wakeup); common_mode bench,
       row cm_rejection.
   * - 19
     - A hold switch well on vdda keeps held's junctions reverse-biased in phase B but droops held by
       24 uV/us at fast_hot, which breaks the locked wake-up row in the single-ended mode.
     - minor
     - The hold switch and its PMOS dummy sit in a well that follows out, and moves to vdda only while
       swap is high and the switch holds. The test mux's held path parks its middle node on vdda in the
       same case.
     - chain_diff bench, held_move_mv (held's largest move between its hold edge and ready); chain
       bench, locked row wakeup.
   * - 20
     - ref reaches vcm + 130 mV, and switch wells on vcm then leak about 130 pA into sum at 125 C.
     - minor
     - The wells of the short, park and sum switches sit on ref, as do the chopper's ref switches.
     - offset_chop and common_mode benches (rows chop_offset and cm_rejection); switches bench, row
       switch_leakage.
   * - 21
     - Four or five new isolation gates and an always-on inverter per new shifter take the power
       control past 20 cells and sleep to about 1.7 uA.
     - minor
     - Only swap, chop and track2 are shifted. The ref selection is decoded on vdda in the chopper, and
       sample2 is the isolated track2. The power control has 23 kit cells.
     - power bench, row sleep at fast_hot; the flow's cell count.
   * - 22
     - The mode's rows with mismatch at every corner need about 150 two-phase transients.
     - minor
     - The chopped offset runs under mismatch at tt only, the differential gain is 1 + G_A + G_B from the
       gain bench's two phase configurations, and the wake-up is one transient a corner.
     - CI time in the README.
   * - 23
     - track_b already names the complement of track, so a second hold wired to it would track while
       the first holds.
     - minor
     - The second phase's names end in 2 (track2, sample2, held2).
     - seq bench, scenarios of the differential mode (row seq_bench).
   * - 24
     - The power control's own budget in the plan is 1.1 uA at fast_hot with the clock running. Its 20 cells
       already drew 1.35 uA in the last single-ended run (0.64 uA of leakage and 0.71 uA of clock
       toggling), and 23 cells give about 1.45 uA. The sleep row still holds at about 1.6 uA against 2 uA,
       and the power control sits at its cell limit.
     - minor
     - None in this mode, because the block budget was missed before the mode was added. Clock gating of
       the always-on flops in SLEEP is the planned route to it and to a lower sleep current.
     - power bench, row sleep at fast_hot; the flow's cell count (23, with fill cells only).
   * - 25
     - en high on a 1 ms vdda ramp: bias_good rises well below 3.0 V, so ready rises over a wrong sample.
     - minor
     - The datasheet asks for vdda within 3.0 to 3.6 V before en.
     - None; the late_vdda bench ramps vdda in 10 us.
