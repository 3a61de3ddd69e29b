# khobridge

khobridge is a duty-cycled front end for resistive bridge sensors in IHP SG13G2. On a wake request it
powers a beta-multiplier bias and a Miller two-stage op-amp, lets an inverting active-RC low-pass
(gain -10, pole 20 kHz) settle on the bridge voltage, and hands the chip's ADC a held sample on a
transmission-gate sample-and-hold. The analog blocks run on sg13_hv MOS from vdda (3.0 to 3.6 V) over
-40 to 125 C. A SystemVerilog sequencer on the 1.2 V standard cells runs the wake-up and the test modes
through a bank of level shifters.

```
 bridge: vin and vin_n, each behind 1 kohm (single-ended mode: vin alone, about vcm)
   |
  [chopper] drive = vin or vin_n;  ref = vcm, vin_n or vin --> op-amp (+) and [ref buffer] --> park
   |
  drive --Ra 20k--+--Rb 20k--+-- sum --(-)                        track
                  |          |    |     op-amp -- out --+--[TG]--+-- held --> ADC (switch on sample, 1 pF)
       short: to vcm   Cinj 2 pF  |  ref (+)     |      |        Chold 10 pF
                  plate: vcm/vtest|              |      +--[TG]-- held2 --> ADC (on sample2), phase B only
                                  |              |      +--[test mux]-- atb <-- held
                                  +-- Cf 19.4 pF (plate cfa: park or sum) --+-- fb (joined to out)
                                  +-- Rf 410k -----------------------------+
  [bias: beta multiplier, start-up] --> op-amp tail, second stage and ref buffer; bias_good -->+
  [level shifters: 11 up, 1 down] <--> power control on vddd (clk, en, tmode, atb_sel, chop, ready, sample, sample2)
                                        |  header, isolation, gated clock
                                   sequencer on vddd_seq (off in SLEEP)
```

The wake-up pre-charges the feedback capacitor. The sequencer first parks the summing-node plate of Cf
on vcm, so the loop closes through Rf alone with a noise gain of 11 and the op-amp charges Cf and Chold
to the final output in about 1 us. After a one-cycle gap Cf is switched onto the summing node, which
leaves only millivolts to settle with the 8 us filter time constant, and the sample is held 32 cycles
later.

In SLEEP the sequencer has no supply. A thick-oxide PMOS header (khobridge_logic_switch, with 16.7 pF of
hv NMOS decoupling) connects vddd to its rail vddd_seq, and a power control of 23 kit cells on vddd, which
keeps running from the free clock, synchronises en, opens the header one cycle before it releases the
sequencer's reset and clock, and holds every output that leaves the switched rail at 0 through an AND
gate with live. A wake-up therefore takes two cycles more than the sequencer alone.

With chop = 1 a wake-up takes two samples with the bridge's outputs exchanged, and the ADC converts
their difference. khobridge_chopper drives Ra from vin in phase A and from vin_n in phase B, and puts the
other output on the op-amp's non-inverting input (ref), so held = vin_n - 10 vd and held2 = vin + 10 vd
with vd = vin - vin_n, and held2 - held = 21 vd. The op-amp's offset and flicker noise, the hand-over
residual and the bridge's common mode are the same in both phases and cancel in the difference. During
pre-charge the park plate of Cf follows ref through khobridge_ref_buffer, a 20 uA follower that is on only
in this mode, and the wells of the Cf and short switches sit on the same node. After the phase A hold edge
the sequencer goes through HOLD_A, PRECHARGE2 (6 cycles), GAP2 and SETTLE2 (32 cycles), and holds phase B
on held2 through a second sample-and-hold. held's switch lifts its well to vdda while out moves to phase
B, so no junction on held forward-biases. The single-ended mode is unchanged and stays the default.

Both logic modules go through the kit's stock OpenROAD flow, each as a macro of its own because their
rails differ (flow/run.py, with slow and fast Liberty and a 5 % derate). The power control's macro gets
fill cells only, because every cell in it leaks through SLEEP. The power bench simulates the routed
netlists of both macros, with the flow's added cells and the lumped capacitance of each net from its
SPEF.

The chain model (khobridge/model.py) simulates the op-amp, the passives, the sample-and-hold and the bias
on their own at the corner, combines them by the equations of "Noise and Its Analysis" (the op-amp's
noise with the noise gain squared), and runs .noise on the whole chain in the same command to compare.
It also gives the gain error at 1 kHz in three terms, the settling residual at the hold edge, and the
pre-charge noise frozen on Cf, which no .noise run shows. The datasheet (doc/datasheet.md) gives pins,
modes, timing, area and every row.

## Results

The tables below are written by khobridge/datasheet.py from the signoff results of one whole CI run
(`.ci/run` on a clean clone with an empty HOME), named in their first line, and the khobridge datasheet
carries the same tables with the plots and the area of every cell. They are from run S9, the first whole
run with the differential chopped mode in place that printed every row. Its whole circuit ended SIGNOFF
OPEN, because model_settle_residual_b, a row of the mode, is missed at slow_cold and stands in
signoff/pending; every other row is met and every leaf ended SIGNOFF PASS. Every leaf cell is simulated from its
extracted layout (Magic, capacitance only) in every bench, and only the wiring between the leaves is an
estimate, so a figure from the whole circuit is marked "extracted leaves". The first line of the tables
names the cells that were drawn in their run. The limits of the rows up to flow_violations are the
specification's, and the rows after them are the project's own. Worst is over the corners tt, slow_cold
and fast_hot unless the row names fewer, and the tt column shows a range where a bench prints several
values at tt (the four loop cases, or mean plus and minus three sigma).

<!-- results begin: written by khobridge/datasheet.py, do not edit -->
Run S9 of 2026-12-26. Verdicts: khobridge OPEN, khobridge_bias PASS, khobridge_chopper PASS, khobridge_level_shifters PASS, khobridge_logic_switch PASS, khobridge_opamp PASS, khobridge_passives PASS, khobridge_ref_buffer PASS, khobridge_sample_hold PASS, khobridge_switches PASS, khobridge_test_mux PASS. In the whole circuit, "extracted leaves" means every leaf cell (khobridge_bias, khobridge_chopper, khobridge_level_shifters, khobridge_logic_switch, khobridge_opamp, khobridge_passives, khobridge_ref_buffer, khobridge_sample_hold, khobridge_switches, khobridge_test_mux) from its extracted layout, the levels above them from their schematics with estimated wire loads between the leaves, and the kit's standard cells from the kit's netlists; signoff labels such figures as schematic.

Whole circuit (khobridge, run S9):

| Row | Description | Limit | tt | Worst | Where | Source | Status |
|---|---|---|---|---|---|---|---|
| wakeup | Wake-up, enable to held output within 1 mV of final, 100 mV input | at most 100 us | 56.5 | 56.5 us | slow_cold | extracted leaves, S9 | met |
| wakeup_stretch | Wake-up, stretch goal | at most 80 us, stretch | 56.5 | 56.5 us | slow_cold | extracted leaves, S9 | met (stretch) |
| noise | Held output noise, .noise 1 Hz to 1 MHz plus kT/C (estimate), bridge included | at most 150 uV | 59.35 | 71.01 uV | fast_hot | extracted leaves, S9 | met |
| noise_stretch | Held output noise, stretch goal | at most 90 uV, stretch | 59.35 | 71.01 uV | fast_hot | extracted leaves, S9 | met (stretch) |
| pm | Phase margin of the filter loop, sample-and-hold and test mux as load | at least 55 deg | 73.66 to 128 | 72 deg | fast_hot | extracted leaves, S9 | met |
| offset | Offset referred to the bridge input, mean plus and minus three sigma, before trim | -6 to 6 mV | -0.4584 to 0.6432 | 0.6432 mV | tt, 3sigma of 30 samples | extracted leaves, S9 | met |
| gain | Gain at 1 kHz from the bridge open-circuit voltage, over corners and mismatch | -10.1 to -9.9 V/V | -10 to -9.966 | -9.948 V/V | fast_hot, 3sigma of 20 samples | extracted leaves, S9 | met |
| active | Active current, all supplies, sequencer included on transistors | at most 1000 uA | 314 | 314 uA | tt | extracted leaves, S9 | met |
| sleep | Sleep current, all supplies, sequencer included on transistors with the clock running | at most 2 uA |  | 1.539 uA | fast_hot | extracted leaves, S9 | met |
| function_tt | Whole circuit with sequencer, held-sample gain from two wake-ups at +100 and -100 mV | -10.1 to -9.9 V/V | -9.991 | -9.991 V/V | tt | extracted leaves, S9 | met |
| function | Whole circuit with sequencer, held-sample gain at every corner | -10.1 to -9.9 V/V | -9.991 | -9.968 V/V | fast_hot | extracted leaves, S9 | met |
| bias_start | Beta-multiplier start-up, enable to 95 percent of final current | at most 10 us | 0.3218 | 0.4623 us | slow_cold | extracted leaves, S9 | met |
| model_agreement | Model output noise against the transistor chain | -1.5 to 1.5 dB | -0.05193 | -0.05193 dB | tt | model, S9 | met |
| seq_bench | Sequencer self-checking bench against its reference model, failures | at most 0 | 0 | 0 | tt | RTL simulation, S9 | met |
| seq_reset | Sequencer outputs unknown after reset | at most 0 | 0 | 0 | tt | RTL simulation, S9 | met |
| flow_setup | Sequencer setup slack after routing, slow and fast | at least 0 ns | 299.9 to 799.5 | 299.9 ns | tt | routed macros, S9 | met |
| flow_hold | Sequencer hold slack after routing, slow and fast | at least 0 ns | 0.1205 to 0.3728 | 0.1205 ns | tt | routed macros, S9 | met |
| flow_violations | Sequencer routing and DRC violations | at most 0 | 0 | 0 | tt | routed macros, S9 | met |
| diff_function | Differential mode with the sequencer, (held2 - held)/vd from the ADC's two captured samples, two wake-ups at vd = +90 and -90 mV | 20.79 to 21.21 V/V | 20.99 | 20.95 V/V | fast_hot | extracted leaves, S9 | met |
| diff_wakeup | Differential mode, en to the phase B hold edge with both captured samples within 1 mV of their settled values | at most 100 us | 95.5 | 95.5 us | fast_hot | extracted leaves, S9 | met |
| diff_held_move | held's largest move from its hold edge to ready while out moves to phase B: its switch well sits on vdda, and a forward-biased junction would clamp held by hundreds of millivolts | at most 20 mV | 4.341 | 6.087 mV | fast_hot | extracted leaves, S9 | met |
| pwr_delay | en to pwr at the level shifter's output: two synchroniser edges, switch_on, live and the first gated edge (4.2 us at a 1 MHz clock) | at most 5 us | 4.208 | 4.21 us | slow_cold | extracted leaves, S9 | met |
| rail_min | Lowest vddd_seq over the awake clock edges, as a fraction of vddd | at least 0.95 V/V | 0.9709 | 0.9662 V/V | fast_hot | extracted leaves, S9 | met |
| rail_up | vddd_seq from switch_on to 0.95 of vddd | at most 1 us | 0.1264 | 0.2214 us | slow_cold | extracted leaves, S9 | met |
| model_gain | Gain at 1 kHz by the model, from its bridge, pole-droop and loop-gain terms | -10.1 to -9.9 V/V | -9.984 | -9.967 V/V | fast_hot | model, S9 | met |
| model_settle_residual | Pre-charge hand-over residual left at the hold edge, decayed over SETTLE, by the model | at most 100 uV | 2.711 | 3.754 uV | slow_cold | model, S9 | met |
| model_frozen_noise | Pre-charge noise frozen on Cf when its plate leaves vcm, decayed over SETTLE, by the model | at most 10 uV | 3.181 | 5.173 uV | slow_cold | model, S9 | met |
| model_diff_gain | Differential gain at 1 kHz by the model, 1 + 2 Rf/(1k + Ra + Rb + drive Ron) with the pole-droop and loop-gain terms | 20.79 to 21.21 V/V | 20.96 | 20.93 V/V | fast_hot | model, S9 | met |
| model_diff_agreement | Model noise of held2 - held against .noise of the chain in both chopper phases, 1 Hz to 1 MHz | -1.5 to 1.5 dB | -0.09207 | -0.09207 dB | tt | model, S9 | met |
| model_settle_residual_b | Phase B hand-over residual at its hold edge by the model: the pre-charge shortfall after PRECHARGE2 and the op-amp and buffer offset step, decayed over SETTLE2 | at most 100 uV | 30.82 | 187.8 uV | slow_cold | model, S9 | not met |
| tm_step | Step mode, held step from a +0.5 V vtest | -25 to -12 mV | -19.28 | -22.13 mV | slow_cold | extracted leaves, S9 | met |
| tm_short_rejection | Short mode, held change for a 200 mV bridge change against the normal gain of 10: the short keeps the bridge below 1 percent of its normal effect | at most -40 dB | -52.18 | -51.09 dB | slow_cold | extracted leaves, S9 | met |
| tm_vtest_coupling | Normal mode, held change when vtest moves by 1 V during SETTLE: the injection plate stays on vcm | -0.1 to 0.1 mV | 0.0082 | 0.009 mV | slow_cold | extracted leaves, S9 | met |
| tm_step_atb | Step mode with atb_sel high, the test bus against the held node | -0.1 to 0.1 mV | 0 | -1.000e-04 mV | fast_hot | extracted leaves, S9 | met |
| tm_short_atb | Short mode with atb_sel low, the test bus against the filter output | -0.1 to 0.1 mV | 0 | 0 mV | tt | extracted leaves, S9 | met |
| diff_gain | Differential gain at 1 kHz, 1 + G_A + G_B from the two chopper phases, over corners and mismatch | 20.79 to 21.21 V/V | 20.93 to 21 | 20.9 V/V | fast_hot, 3sigma of 20 samples | extracted leaves, S9 | met |
| chop_offset | Chopped offset referred to the bridge, mean plus and minus three sigma | -100 to 100 uV | -3.276 to 0.4424 | -3.276 uV | tt, 3sigma of 20 samples | extracted leaves, S9 | met |
| chop_offset_goal | Chopped offset, goal | -20 to 20 uV, stretch | -3.276 to 0.4424 | -3.276 uV | tt, 3sigma of 20 samples | extracted leaves, S9 | met (stretch) |
| cm_rejection | Change of held2 - held at vd = 0 when the bridge's common mode moves from 30 to 130 mV above vcm | -0.1 to 0.1 mV | 0.001 | 0.002 mV | slow_cold | extracted leaves, S9 | met |
| diff_noise | Noise of held2 - held, .noise 1 Hz to 1 MHz in each phase plus kT/C, root sum of squares (estimate, an upper bound that counts the flicker chopping cancels) | at most 150 uV | 85.19 | 101.9 uV | fast_hot | extracted leaves, S9 | met |
| pm_diff | Phase margin of the filter loop in both chopper phases, tracking and pre-charge, and of the park plate buffer's own loop | at least 55 deg | 67.63 to 121.2 | 66.91 deg | fast_hot | extracted leaves, S9 | met |
| tm_step_diff | Differential step mode at vd = 0, held - held2: the step lands on phase A alone | -25 to -12 mV | -18.54 | -15.34 mV | fast_hot | extracted leaves, S9 | met |
| tm_short_rejection_diff | Differential short mode, change of held2 - held for vd from +90 to -90 mV against the differential gain of 21: ref stays on vcm in both phases | at most -40 dB | -58.66 | -57.62 dB | slow_cold | extracted leaves, S9 | met |
| late_vdda_ready | vddd, rst_n and en up, vdda ramping in 10 us from 40 us after en: ready rises only once held is within 1 mV of its final value | at least 0 us | 0.9973 | 0.9973 us | tt | extracted leaves, S9 | met |
| shifter_high_vdda_first | Supplies from 0 V, vdda first: highest true level-shifter output or bias_good_l before en | at most 400 mV | 241.1 | 296.6 mV | slow_cold | extracted leaves, S9 | met |
| shifter_low_vdda_first | Supplies from 0 V, vdda first: largest shortfall of a complement output from vdda between power-up and en | at most 50 mV | 2.650e-05 | 3.797e-04 mV | fast_hot | extracted leaves, S9 | met |
| shifter_high_vddd_first | As shifter_high_vdda_first, with vddd first | at most 400 mV | 222.9 | 276.7 mV | slow_cold | extracted leaves, S9 | met |
| shifter_low_vddd_first | As shifter_low_vdda_first, with vddd first | at most 50 mV | 0.1015 | 0.1075 mV | fast_hot | extracted leaves, S9 | met |
| shifter_high_power | As shifter_high_vdda_first, with vddd first and the logic on the kit's cells | at most 400 mV | 221.5 | 275 mV | slow_cold | extracted leaves, S9 | met |
| shifter_low_power | As shifter_low_vdda_first, with vddd first and the logic on the kit's cells | at most 50 mV | 0.1015 | 0.1075 mV | fast_hot | extracted leaves, S9 | met |

Bias generator alone, drawn (khobridge_bias, run S9):

| Row | Description | Limit | tt | Worst | Where | Source | Status |
|---|---|---|---|---|---|---|---|
| bias_load_start | Start-up into the op-amp's bias mirror, pwr to 95 percent of the final current (the block's budget in the architecture, Blocks) | at most 10 us | 0.3205 | 0.4614 us | slow_cold | extracted layout, S9 | met |
| area | Area of the drawn cell's bounding box, printed for the datasheet | at most 10000 um2, stretch |  | 8607 um2 | the bounding box of khobridge_bias | drawn layout, S9 | met (stretch) |

Input chopper alone, drawn (khobridge_chopper, run S9):

| Row | Description | Limit | tt | Worst | Where | Source | Status |
|---|---|---|---|---|---|---|---|
| chop_drive_ron | Drive path on-resistance, worst over vcm +- 150 mV in both phases (0.05 % of the gain against the bridge's 1 kohm) | at most 20 ohm | 13.82 | 16.59 ohm | slow_cold | extracted layout, S9 | met |
| area | Area of the drawn cell's bounding box, printed for the datasheet | at most 36000 um2, stretch |  | 35450 um2 | the bounding box of khobridge_chopper | drawn layout, S9 | met (stretch) |

Level shifters alone, drawn (khobridge_level_shifters, run S9):

| Row | Description | Limit | tt | Worst | Where | Source | Status |
|---|---|---|---|---|---|---|---|
| shifter_delay | Slowest edge of an up shifter's true or complement output into 1 pF, at most a twentieth of the sequencer's 1 us cycle, so that every switch has its new control early in the cycle in which the state changed | at most 50 ns | 5.063 | 6.207 ns | slow_cold | extracted layout, S9 | met |
| area | Area of the drawn cell's bounding box, printed for the datasheet | at most 28000 um2, stretch |  | 32670 um2 | the bounding box of khobridge_level_shifters | drawn layout, S9 | missed (stretch) |

Logic supply header alone, drawn (khobridge_logic_switch, run S9):

| Row | Description | Limit | tt | Worst | Where | Source | Status |
|---|---|---|---|---|---|---|---|
| switch_rail_min | Lowest vddd_seq over five clock edges of 0.56 pC each, as a fraction of vddd, from the block's budget of 5 percent droop at every awake edge | at least 0.95 V/V | 0.975 | 0.9705 V/V | slow_cold | extracted layout, S9 | met |
| area | Area of the drawn cell's bounding box, printed for the datasheet | at most 12000 um2, stretch |  | 9988 um2 | the bounding box of khobridge_logic_switch | drawn layout, S9 | met (stretch) |

Op-amp alone, drawn (khobridge_opamp, run S9):

| Row | Description | Limit | tt | Worst | Where | Source | Status |
|---|---|---|---|---|---|---|---|
| opamp_unity_pm | Phase margin of the op-amp alone in unity gain into 40 pF, from the plan's budget for the block | at least 45 deg | 111.3 | 100.3 deg | fast_hot | extracted layout, S9 | met |
| area | Area of the drawn cell's bounding box, printed for the datasheet | at most 100000 um2, stretch |  | 87650 um2 | the bounding box of khobridge_opamp | drawn layout, S9 | met (stretch) |

Filter passives alone, drawn (khobridge_passives, run S9):

| Row | Description | Limit | tt | Worst | Where | Source | Status |
|---|---|---|---|---|---|---|---|
| ratio | Rf/(Ra+Rb+1k) with the bridge's 1 kohm, which does not track rppd over corners (within 0.3 percent of 10.00) | 9.97 to 10.03 | 10 | 9.978 | fast_hot | extracted layout, S9 | met |
| area | Area of the drawn cell's bounding box, printed for the datasheet | at most 60000 um2, stretch |  | 49810 um2 | the bounding box of khobridge_passives | drawn layout, S9 | met (stretch) |

Park plate buffer alone, drawn (khobridge_ref_buffer, run S9):

| Row | Description | Limit | tt | Worst | Where | Source | Status |
|---|---|---|---|---|---|---|---|
| ref_buffer_pm | Phase margin of the buffer's own loop, broken at fb, into the park switch and Cf | at least 55 deg | 67.57 | 66.87 deg | fast_hot | extracted layout, S9 | met |
| area | Area of the drawn cell's bounding box, printed for the datasheet | at most 22000 um2, stretch |  | 20880 um2 | the bounding box of khobridge_ref_buffer | drawn layout, S9 | met (stretch) |

Sample-and-hold alone, drawn (khobridge_sample_hold, run S9):

| Row | Description | Limit | tt | Worst | Where | Source | Status |
|---|---|---|---|---|---|---|---|
| sh_pedestal | Hold pedestal at three levels with out driven through 1 kohm and the ADC's capacitor attached (the block's budget in the architecture, Blocks) | at most 1 mV | 0.3817 | 0.587 mV | fast_hot | extracted layout, S9 | met |
| area | Area of the drawn cell's bounding box, printed for the datasheet | at most 12000 um2, stretch |  | 7867 um2 | the bounding box of khobridge_sample_hold | drawn layout, S9 | met (stretch) |

Filter switches alone, drawn (khobridge_switches, run S9):

| Row | Description | Limit | tt | Worst | Where | Source | Status |
|---|---|---|---|---|---|---|---|
| switch_leakage | Leakage of the open switches into the summing node while holding and in pre-charge, sum 10 mV off vcm | at most 100 pA | 0.01889 | 7.126 pA | fast_hot | extracted layout, S9 | met |
| area | Area of the drawn cell's bounding box, printed for the datasheet | at most 8000 um2, stretch |  | 6850 um2 | the bounding box of khobridge_switches | drawn layout, S9 | met (stretch) |

Test mux alone, drawn (khobridge_test_mux, run S9):

| Row | Description | Limit | tt | Worst | Where | Source | Status |
|---|---|---|---|---|---|---|---|
| mux_ron | On-resistance of either path onto the test bus, from 0.4 V to vdda - 0.4 V | at most 2000 ohm | 938.6 | 1232 ohm | slow_cold | extracted layout, S9 | met |
| area | Area of the drawn cell's bounding box, printed for the datasheet | at most 3000 um2, stretch |  | 8246 um2 | the bounding box of khobridge_test_mux | drawn layout, S9 | missed (stretch) |

Planted faults in run S9:

| Configuration | Fault | Result |
|---|---|---|
| khobridge | logic_switch_on_held | caught by spec:seq_bench: 319 (at most 0) at tt |
| khobridge | sequencer_swap_on_hold | caught by spec:seq_bench: 345 (at most 0) at tt |
| khobridge | opamp_miller_quarter | caught by spec:pm: 29.4409 deg (at least 55) at fast_hot |
| khobridge_logic_switch | logic_switch_no_decap | caught by spec:switch_rail_min: -6.12397 V/V (at least 0.95) at slow_cold |
| khobridge_opamp | opamp_ties_dropped | caught by drc:khobridge_opamp/LU.b |
| khobridge_passives | passives_rf_short | caught by spec:ratio: 9.49162 (at least 9.97, at most 10.03) at fast_hot |
<!-- results end -->

The bridge's common mode sits 30 mV above vcm in every differential row. The filter loop's worst
differential case is pre-charge with the test bus on, and every case is listed in the loop_diff runs.

Sleep current reads nearly the same before the first wake-up and after one, because the sequencer's rail
is off in both, and the always-on power control and its running clock are most of it. The held output
noise is an estimate from .noise plus kT/C of the hold capacitor, because the devices of a transient are
silent in ngspice.

The glitch behind shifter_high comes while vdda passes about 0.7 V, where no switch of the chain
conducts, and the 400 mV bar is where an hv NMOS still passes under 0.1 uA a um at ff and 125 C. A
40 fF cap_cmim from vdda to each up shifter's mid node keeps its output PMOS off there, and 20 fF from
out to vss holds the output down (see the design failure notes). Each drawn cell is judged on its own in
a configuration of its own, with its area, the kit's KLayout DRC and an LVS match:

| Configuration | Row on the cell alone |
|---|---|
| khobridge_opamp.toml | phase margin of the op-amp alone in unity gain into 40 pF |
| khobridge_passives.toml | the gain ratio Rf/(Ra+Rb+1k) |
| khobridge_bias.toml | start-up into the op-amp's bias mirror |
| khobridge_sample_hold.toml | hold pedestal with out driven through 1 kohm and the ADC's capacitor attached |
| khobridge_switches.toml | leakage of the open switches into the summing node |
| khobridge_test_mux.toml | on-resistance of either path onto the test bus |
| khobridge_level_shifters.toml | slowest shifter edge into 1 pF |
| khobridge_logic_switch.toml | the rail's droop at 0.56 pC clock edges |
| khobridge_chopper.toml | drive-path on-resistance over the signal range, on the rc extraction |
| khobridge_ref_buffer.toml | phase margin of the park plate buffer's own loop into the parked plate |

`make test` also measures LU.b and the wide-line spacing on every drawn cell with layout/rules.py.

Outside CI, `make crossings` runs each block's own bench at the 24 crossings of the specification's
ranges that the three corners leave out. The note "Block benches at the crossings" records the last run,
in which every block row held (lowest pre-charge phase margin 69.1 deg at sf_36_m40_bcs, extracted core,
highest true level-shifter output at power-up 202 mV at ss_36_m40_bcs, extracted shifters, and lowest
sequencer rail 0.970 of vddd at ff_30_125_wcs, every leaf extracted).
doc/layout.png shows every drawn leaf, from `make layout-plot`.

Planted faults, each a patch in tests/faults/ that signoff applies to a copy, check that the checks bite:

| Fault | Slip | Caught by |
|---|---|---|
| opamp_miller_quarter | the op-amp's Miller plates drawn at half their side | pm (loop bench), khobridge.toml |
| passives_rf_short | Rf typed as 39 rppd units instead of 41 | ratio (passives bench), khobridge_passives.toml |
| opamp_ties_dropped | the op-amp's NMOS rows drawn without substrate ties | the kit's DRC (LU.b), khobridge_opamp.toml |
| logic_switch_on_held | the power control's switch_on holds itself instead of following en_sync or live | seq_bench (seq bench), khobridge.toml |
| logic_switch_no_decap | the decoupling left off vddd_seq | switch_rail_min (switch_rail bench), khobridge_logic_switch.toml |
| sequencer_swap_on_hold | the sequencer raises swap on the phase A hold edge instead of one cycle later | seq_bench (seq bench), khobridge.toml |

passives_rf_short also moves the model's figures. The model bench on a copy with the fault (`signoff
sim` of the model bench at tt, 2026-12-25, extracted core) read model_gain_1k = -9.498 against -9.984
without it, all of the change in the bridge term (-4.88 % against 0.003 %).

What is not met or not built yet is listed, with its reason, in `signoff/pending`, which CI prints.

## Running it

The project needs ngspice 45 with d_cosim, Icarus Verilog 13, Yosys, OpenROAD with the stock
OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow), KLayout and its Python module (for the
kit's PCells, found through `$PYTHON_EXE`), Python 3 with NumPy, pytest, gdstk and Matplotlib, the IHP
SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command installed on this machine. Only a run whose last
line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

On a fresh machine, the first command installs the Python packages, builds the logic's Icarus and
gate-level views, runs the OpenROAD flow on both logic macros, draws every analog leaf, and runs the tests;
the second runs the main job, the whole chain at the typical corner:

```
python3 -m pip install pytest numpy gdstk matplotlib && make test
signoff sim signoff/khobridge.toml chain --corner tt
```

`make test` is what CI runs before `signoff run` on each configuration in signoff/ (khobridge.toml, the
whole circuit, and one configuration for each drawn cell on its own).
`.ci/run` does both, runs every configuration at once, prints each one's output whole once all have
ended, and prints `signoff/pending`. CI must end within 25 minutes on this machine's 8 cores, and within
120 minutes on a machine of 2 cores, so its CPU time must stay under about 200 minutes. With the
differential mode in place it does not. Run S9 (`.ci/run` on a clean clone of commit 427bb8b with an
empty HOME, 2026-12-26, exit status 0, the tables above) took 61 minutes 57 seconds of wall time and 455
minutes of CPU time (27145 s user and 150 s system). Run S10 (the same on commit 47441c8, after the
offset and chopper_ron runs were shortened, with the same verdicts and the same miss) took 64 minutes 44
seconds and 464 CPU minutes, while a scratch simulation left running shared one core for its first 23
minutes, so the two shortenings are within the spread between runs. Run S11 (the same on commit
42839cf, 2026-12-27, whose commits since S10 change no deck, cell or logic) exited 0 with the same
verdicts and the same miss, and the tables that khobridge/datasheet.py writes from it match the tables
above in every figure. It took 76 minutes 2 seconds of wall time and 553 CPU minutes (32946 s user and
224 s system), with no other job of this session beside it; its chain_diff, power and test_modes runs
each took about 20 to 30 % longer than in S9, for no cause found. Run S6, the last before the mode,
took 865 s and 68.2 CPU minutes. The design failure notes give what makes the runs slower and what was tried; shortening
them to the bounds is open.

The table gives the time of each bench's runs in run S9, from the start of a run's deck to the end of
its log, with every configuration running at once. In the first minutes more runs than cores were going,
so those runs took longer than their CPU time: chopper_ron at tt took 507 s in the run and 168 s alone on
the idle machine. The table's times add up to 506 minutes against the run's 455 CPU minutes.

| Bench | Configuration | Runs | All runs | Longest run |
|---|---|---|---|---|
| chain_diff | khobridge | 3 corners | 6848 s | 2452 s (slow_cold) |
| power | khobridge | 3 corners | 4452 s | 1845 s (fast_hot) |
| test_modes | khobridge | 3 corners | 3559 s | 1215 s (tt) |
| chain | khobridge | 3 corners | 2224 s | 756 s (tt) |
| offset_chop | khobridge | 20 samples at tt | 2107 s | 127 s |
| gain | khobridge | 20 samples at 3 corners | 1850 s | 61 s |
| offset | khobridge | 30 samples at tt | 1380 s | 64 s |
| test_modes_diff | khobridge | 3 corners | 1051 s | 362 s (fast_hot) |
| late_vdda | khobridge | 3 corners | 870 s | 319 s (slow_cold) |
| common_mode | khobridge | 3 corners | 603 s | 209 s (slow_cold) |
| loop, noise, loop_diff, model, bias_start, seq, flow | khobridge | 3 corners, or once | 1372 s | 178 s |
| chopper_ron | khobridge_chopper | 3 corners, rc extraction | 1526 s | 515 s (slow_cold) |
| level_shift | khobridge_level_shifters | 3 corners | 841 s | 327 s (slow_cold) |
| the other leaves' benches | one configuration each | 3 corners | 1673 s | 197 s |

The power bench runs each corner only as far as the rows judged there need (sleep at fast_hot, active
current at tt, and the wake-up, rail and power-up rows at every corner), so `signoff sim` of the power
bench at tt or slow_cold alone lists sleep as not measured. The rail bench of the routed logic and the
header alone now runs only at the crossings.

`make layout` writes the GDS under build/layout, `make layout-plot` redraws doc/layout.png from it, and `make tables`
writes the gm/ID and driver delay tables that the sizes cite. `make datasheet RUN=build/signoff
RUN_NAME=NAME` rewrites the results tables here and in the datasheet, and the datasheet's plots, from the
signoff folders of one run.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file, hand-written except khobridge_passives.sp, which khobridge/passives.py types out |
| benches/ | ngspice decks |
| rtl/, tb/ | the power control, the sequencer and their Icarus testbenches |
| flow/ | the Yosys script, the OpenROAD flow script and settings of both logic macros, and the writer of the logic's transistor netlists |
| layout/ | one gdstk script for each analog leaf with their shared row, trunk and PCell helpers, the LU.b and wide-line spacing check, the layout picture |
| khobridge/ | Python: tables, op-amp sizing, passives, noise integrator, settling extractor, chain model, crossings, datasheet tables and plots |
| signoff/ | the configurations, the locked limits and the pending list |
| sweeps/ | the crossings configuration that khobridge/crossings.py writes, and the block benches' rows |
| tests/ | pytest, the rule cases and the planted faults |
| doc/ | datasheet and its plots, design review, failure notes, crossings, layout picture |
