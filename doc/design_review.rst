Design review
=============

The plan's review worked concrete cases through the plan with only the specification beside it and
kept the faults it could show (rows 1 to 7). A second reading of the plan and the specification, with
nothing simulated, added four cases (rows 8 to 11); each held for the plan and is fixed as below.
The switched logic supply changed the architecture, so it was reviewed in the same way, with the
specification and the new plan only, and with sub-second ngspice runs of single kit cells and devices
(rows 12 to 14). Each row below gives the failing case, its severity, the fix and the test or run
that covers it.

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
