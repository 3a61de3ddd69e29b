# khobridge datasheet

khobridge is a duty-cycled front end for resistive bridge sensors in IHP SG13G2. It sleeps until the chip
asks for a sample. On en it powers a beta-multiplier bias and a Miller two-stage op-amp, lets an inverting
active-RC low-pass (gain -10, pole 20 kHz) settle on the bridge voltage, and holds the result on a
transmission-gate sample-and-hold for the chip's ADC. The analog blocks, the test mux and the level
shifters are sg13_hv MOS on vdda. The logic is SystemVerilog on the kit's 1.2 V standard cells: a power
control that is always on, and a sequencer on a switched rail behind a PMOS header, so that the sequencer
draws nothing in SLEEP.

We pre-charge the feedback capacitor during the wake-up. With the summing-node plate of Cf parked on vcm,
the loop closes through Rf alone at a noise gain of 11, and the op-amp charges Cf and Chold to the final
output in about 1 us. After a gap of one cycle, Cf is switched onto the summing node and only millivolts
are left to settle with the 8 us filter time constant. The sample is held 32 cycles later.

## Block diagram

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

## Pins

| Pin | Direction | Domain | Description |
|---|---|---|---|
| vdda | supply | vdda | analog blocks, test mux and level-shifter outputs |
| vddd | supply | vddd | power control, level-shifter inputs, and the sequencer through the header |
| vss | supply | both | ground |
| vin | input | vdda | bridge output, vcm plus or minus 100 mV full scale, 1 kohm source |
| vcm | input | vdda | common mode from the chip, vdda/2 |
| vtest | input | vdda | tester voltage for the step injection, vcm plus or minus 1 V |
| held | output | vdda | held sample, vcm minus 10 times the bridge voltage |
| atb | inout | vdda | analog test bus, 0 to vdda, off in normal mode |
| clk | input | vddd | free-running 1 MHz clock |
| rst_n | input | vddd | asynchronous reset, active low |
| en | input | vddd | sample request, high to wake up, low to return to SLEEP |
| tmode[1:0] | input | vddd | test mode, registered on leaving SLEEP |
| atb_sel | input | vddd | test bus source (0 filter output, 1 held output), registered with tmode |
| sample | output | vddd | equals track, so the ADC's sampling switch follows it and opens on the hold edge |
| ready | output | vddd | the held sample is valid, until en falls |
| vin_n | input | vdda | the bridge's second output, 1 kohm source, read in the differential mode only |
| chop | input | vddd | 1 selects the differential chopped mode, registered on leaving SLEEP like tmode |
| held2 | output | vdda | phase B held sample, vin + 10 vd, differential mode only |
| sample2 | output | vddd | equals track2, so the ADC's second sampling switch follows it and opens on the phase B hold edge |

The analog top cell khobridge carries the vdda-side pins above and the logic's side of the level shifters:
the inputs pwr_l, cf_vcm_l, cf_sum_l, track_l, inj_l, in_short_l, atb_out_l, atb_held_l, swap_l, chop_l and
track2_l from the power control's isolation gates, and the output bias_good_l to the sequencer, all at
vddd levels.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| vdda | 3.0 | 3.3 | 3.6 | V |
| vddd | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 125 | C |
| vcm | | vdda/2 | | V |
| vin - vcm, single-ended mode | -100 | | 100 | mV |
| vd = vin - vin_n, differential mode | -90 | | 90 | mV |
| Bridge common mode (vin + vin_n)/2 - vcm, differential mode | -30 | | 30 | mV |
| Bridge source resistance | | 1 | | kohm |
| clk frequency | | 1 | | MHz |
| ADC sampling capacitance on held | | | 2 | pF |

vdda must be within 3.0 to 3.6 V before en rises.

The test bus is modelled as 5 pF on chip plus the pad and a 20 pF tester. Every result below is taken at
three corners: tt (3.3 V, 27 C, vddd 1.2 V), slow_cold (ss, 3.0 V, -40 C, passives wcs, vddd 1.08 V) and
fast_hot (ff, 3.6 V, 125 C, passives bcs, vddd 1.32 V).

## Operation

In normal mode (tmode = 00) a rising en wakes the IP, and ready marks the held sample. The power control
synchronises en, switches the sequencer's rail on, and one cycle later releases the sequencer's reset,
opens its clock gate and lifts the isolation on its outputs. The sequencer then steps through the states
below. Every control leaves a flop, and the power control ANDs each with live.

| Step | Block | Cycles at 1 MHz | High at its end |
|---|---|---|---|
| en synchroniser | power control | 2 | en_sync |
| switch on | power control | 1 | switch_on (header conducts, sequencer held in reset) |
| live | power control | 1 | live (reset released, clock gate open, isolation off) |
| SLEEP | sequencer | 1, to the first gated edge | none |
| PRECHARGE | sequencer | 16 counted after a 2-flop synchroniser on bias_good, so 18 with the bias up in time | pwr, cf_vcm, track |
| GAP | sequencer | 1 | pwr, track |
| SETTLE | sequencer | 32 | pwr, cf_sum, track |
| STEP (step mode only) | sequencer | 8 | pwr, cf_sum, track, inj |
| HOLD | sequencer | until en falls | pwr, cf_sum (and inj in step mode), ready from the second cycle |

The sequencer enters PRECHARGE on the fifth clock edge after en, holds the sample on the 56th and raises
ready on the 57th, so with en half a cycle before an edge the sample is ready 56.5 us after en. In the
whole circuit the op-amp drives out more stiffly than the pedestal bench's 1 kohm, so held's pedestal
there is larger, and exceeds 1 mV at fast_hot. The PRECHARGE count restarts in every cycle in which the
synchronised bias_good is low, so a vdda that arrives late but quickly (a 10 us ramp) still leaves the
op-amp 16 cycles with its bias up. bias_good rises once vdda clears about two device thresholds, well
below 3.0 V, so with en high on a slow vdda ramp (1 ms) ready rises over a wrong sample. A low en, or a
low bias_good after PRECHARGE, returns the sequencer to SLEEP at once. Two edges after en_sync falls, live
and switch_on are both low and the rail is off.

### Differential chopped mode

With chop = 1 each wake-up takes two samples with the bridge's outputs exchanged between them. The
chopper drives Ra's input (drive) and the op-amp's non-inverting input (ref):

| Phase | drive | ref | Held sample |
|---|---|---|---|
| single-ended | vin | vcm | held = vcm - 10 (vin - vcm) + 11 Vos |
| differential, phase A | vin | vin_n | held = vin_n - 10 vd + 11 Vos |
| differential, phase B | vin_n | vin | held2 = vin + 10 vd + 11 Vos |

The ADC converts held2 - held = (1 + G_A + G_B) vd = 21 vd, so the full scale of vd is 90 mV for the
same output range as the single-ended mode. The op-amp's offset, its flicker noise well below the 40 us
between the two hold edges, the hand-over residual and the bridge's common mode are the same in both
phases and cancel. The noise frozen on Cf at each hand-over does not cancel, because each pre-charge
freezes a sample of its own. During pre-charge the park plate of Cf is driven by khobridge_ref_buffer, a
follower of ref that is powered only in this mode, and in the single-ended mode the plate stays on vcm.
In short mode ref stays on vcm in both phases, so the difference shows the chopped residual offset alone.
After the phase A hold edge held's hold switch lifts its well to vdda, so held keeps its sample while out
moves to phase B. Its droop after the hold edge does not reach the ADC, whose two capacitors are released
on their own hold edges.

| Step | Cycles at 1 MHz | swap | track | track2 | cf_vcm | cf_sum | ready |
|---|---|---|---|---|---|---|---|
| PRECHARGE | 16 after bias_good, 18 in all | 0 | 1 | 1 | 1 | 0 | 0 |
| GAP | 1 | 0 | 1 | 1 | 0 | 0 | 0 |
| SETTLE | 32 | 0 | 1 | 1 | 0 | 1 | 0 |
| STEP (step mode only) | 8 | 0 | 1 | 1 | 0 | 1 | 0 |
| HOLD_A | 1 | 0 | 0 | 1 | 0 | 1 | 0 |
| PRECHARGE2 | 6 | 1 | 0 | 1 | 1 | 0 | 0 |
| GAP2 | 1 | 1 | 0 | 1 | 0 | 0 | 0 |
| SETTLE2 | 32 | 1 | 0 | 1 | 0 | 1 | 0 |
| HOLD | until en falls | 1 | 0 | 0 | 0 | 1 | 1 from the second cycle |

```
 edge after en   0    4 5                     55 56     63  95 96
 en              _/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
 pwr             ______/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
 cf_vcm          ______/~~~~~~~~\_________________/~~~~\________________
 cf_sum          ________________/~~~~~~~~~~~~~~~~\____/~~~~~~~~~~~~~~~
 track, sample   ______/~~~~~~~~~~~~~~~~~~~~~~~~~\_______________________
 swap            __________________________________/~~~~~~~~~~~~~~~~~~~~
 track2, sample2 ______/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\______
 ready           ______________________________________________________/~
```

With en half a cycle before an edge, phase A is held about 55.5 us after en, phase B about 95.5 us after
en, and ready rises at 96.5 us. swap changes only on the edges into PRECHARGE2 and into SLEEP, never on a
hold edge and never while Cf is on the summing node. chop is registered on leaving SLEEP, so a chop pin
that moves while awake cannot change the mode of a sample in progress.

### Test modes

| tmode | Mode | Action |
|---|---|---|
| 00 | normal | the bridge is sampled, atb is off |
| 01 | input short | the mid tap of the input resistor is held at vcm while awake, so the output shows offset and noise at a noise gain of 21.5 |
| 10 | step injection | after SETTLE the Cinj plate moves from vcm to vtest for 8 cycles, so held steps by -(vtest - vcm) Cinj/Cf and decays with the filter time constant |
| 11 | observe | normal chain, with the test bus on |

In every mode but normal, atb_sel routes the test bus to the filter output (0) or to the held output (1).
tmode and atb_sel are registered on leaving SLEEP and held until SLEEP, so a test pin that moves while awake
cannot disturb the held sample.

## Results

The tables are written from one signoff run by khobridge/datasheet.py, and the Results section of the
README carries the same tables. They are from run S9, the first whole run with the differential chopped
mode in place that printed every row; its whole circuit ended SIGNOFF OPEN on model_settle_residual_b
alone, which is missed at slow_cold and stands in signoff/pending. The whole circuit runs with the sequencer in Icarus (d_cosim) in the
chain, test-mode and late-vdda benches, and as the routed netlists of the OpenROAD flow on the kit's
standard cells in the power bench. Every analog leaf is simulated from its extracted layout
(Magic, capacitance only), and only the wiring between the leaves is an estimate. Worst is
over tt, slow_cold and fast_hot unless the row names fewer corners, and the tt column shows a range where
the bench prints several values at tt (the four loop cases of pm, or mean plus and minus three sigma).

The held output noise is an estimate. The circuit is clocked and ngspice's devices are silent in a
transient, so the figure is the .noise density at the held node while tracking, integrated from 1 Hz to
1 MHz, plus kT/C of the hold capacitor at the corner's temperature.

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
differential case is pre-charge with the test bus on (74.4, 75.3 and 72.8 degrees at tt, slow_cold and
fast_hot in run S9), and the worst of pm_diff is the park plate buffer's own loop into the parked plate.

## Chain model

The model (khobridge/model.py) simulates the op-amp, the passives, the sample-and-hold and the bias
generator each on its own at the corner, and combines them by the noise equations of "Noise and Its
Analysis", with the op-amp's noise weighted by the squared noise gain. The same command runs .noise on the
whole chain, and the row model_agreement compares the two without kT/C. The gain error at 1 kHz is split
into the bridge term (the bridge's 1 kohm does not track rppd), the droop of the 20 kHz pole and the finite
loop gain. The model also gives two figures that no .noise run shows: the residual of the pre-charge
hand-over at the hold edge, and the wideband noise frozen on Cf when its plate leaves vcm, decayed over
the 32 cycles of SETTLE.

<!-- model begin: written by khobridge/datasheet.py, do not edit -->
Model bench, run S9 (khobridge_bias, khobridge_chopper, khobridge_level_shifters, khobridge_logic_switch, khobridge_opamp, khobridge_passives, khobridge_ref_buffer, khobridge_sample_hold, khobridge_switches, khobridge_test_mux extracted):

| Figure | tt | slow_cold | fast_hot | Unit |
|---|---|---|---|---|
| Held noise, 1 Hz to 1 MHz, model | 55.47 | 47.85 | 66.21 | uV |
| Held noise, 1 Hz to 1 MHz, .noise of the whole chain | 55.8 | 48.13 | 66.64 | uV |
| Model against .noise | -0.05193 | -0.05048 | -0.05608 | dB |
| kT/C of the hold capacitor | 20.22 | 17 | 24.53 | uV |
| Held noise with kT/C, model | 59.04 | 50.78 | 70.6 | uV |
| Gain at 1 kHz, model | -9.984 | -9.998 | -9.967 | V/V |
| Gain error, bridge term | 0.002683 | 0.2033 | -0.2133 | % |
| Gain error, pole droop at 1 kHz | -0.1263 | -0.1809 | -0.08661 | % |
| Gain error, finite loop gain | -0.0359 | -0.04439 | -0.03292 | % |
| Settling residual at the hold edge | 2.711 | 3.754 | 2.111 | uV |
| Pre-charge noise frozen on Cf | 173 | 145.7 | 214.5 | uV |
| The same, decayed over SETTLE | 3.181 | 5.173 | 1.716 | uV |
| Filter time constant Rf Cf | 8.008 | 9.586 | 6.628 | us |
| Rf, extracted | 410 | 446.7 | 376.6 | kohm |
| Cf, extracted | 19.53 | 21.46 | 17.6 | pF |
| Hold switch on-resistance | 0.5749 | 0.6218 | 0.5843 | kohm |
| Hold capacitance | 10.14 | 11.13 | 9.139 | pF |
| Bias current | 10.01 | 7.483 | 14.48 | uA |
| Op-amp DC gain | 101.4 | 102.7 | 97.8 | dB |
| Op-amp unity-gain frequency | 4.225 | 3.987 | 4.397 | MHz |
| Differential gain at 1 kHz, model | 20.96 | 20.99 | 20.93 | V/V |
| Differential noise, model against .noise in both phases | -0.09207 | -0.1009 | -0.08659 | dB |
| Noise of held2 - held with kT/C and frozen noise, model | 84.52 | 72.92 | 101 | uV |
| Noise of held2 - held with kT/C, .noise in both phases | 85.19 | 73.3 | 101.9 | uV |
| Shortfall of out after PRECHARGE2 for a 1.89 V phase change | 1.401 | 5.188 | 0.2333 | mV |
| Phase B residual at its hold edge | 30.82 | 187.8 | 7.582 | uV |
| Chopper drive path resistance | 9.294 | 11.39 | 8.961 | ohm |
| Chopper ref path resistance | 123.7 | 150.9 | 119.5 | ohm |
| Park plate buffer offset | -0.4223 | -0.003488 | -0.9778 | mV |
<!-- model end -->

## Plots

<!-- plots begin: written by khobridge/plots.py, do not edit -->
![Wake-up](wakeup.png)

Two wake-ups at +100 and -100 mV from the chain bench at tt, run S9 (extracted leaves).

![Held noise](noise.png)

Held output noise density and its running integral from the noise bench at tt, run S9 (extracted leaves), with the kT/C of the hold capacitor. The total is an estimate from .noise plus kT/C.

![Loop gain](loop.png)

Loop gain and phase in each loop case from the loop bench at tt, run S9 (extracted leaves).
<!-- plots end -->

## Area

Every analog leaf is drawn, and signoff measures it as the bounding box of its GDS. Under the table each
drawn cell is compared with its own device area, in which each MOS finger counts its gate and 0.9 um of
source or drain strip beside it, resistors and capacitors count W times L, and the kit's standard cells
count their Liberty area. A cell that is not drawn would be given twice that device area as an estimate.
The logic macros take the die area of the OpenROAD flow once it has run.

<!-- area begin: written by khobridge/datasheet.py, do not edit -->
| Cell | Area (um2) | Figure |
|---|---|---|
| khobridge_opamp | 87650 | drawn, bounding box from signoff, run S9 |
| khobridge_passives | 49810 | drawn, bounding box from signoff, run S9 |
| khobridge_switches | 6850 | drawn, bounding box from signoff, run S9 |
| khobridge_bias | 8607 | drawn, bounding box from signoff, run S9 |
| khobridge_sample_hold | 7867 | drawn, bounding box from signoff, run S9 |
| khobridge_test_mux | 8246 | drawn, bounding box from signoff, run S9 |
| khobridge_level_shifters | 32670 | drawn, bounding box from signoff, run S9 |
| khobridge_logic_switch | 9988 | drawn, bounding box from signoff, run S9 |
| khobridge_chopper | 35450 | drawn, bounding box from signoff, run S9 |
| khobridge_ref_buffer | 20880 | drawn, bounding box from signoff, run S9 |
| khobridge_power_control | 4990 | die area from the OpenROAD flow, run S9 |
| khobridge_sequencer | 15180 | die area from the OpenROAD flow, run S9 |

The drawn cells measure khobridge_opamp 1.55, khobridge_passives 2.07, khobridge_switches 13.06, khobridge_bias 16.72, khobridge_sample_hold 1.15, khobridge_test_mux 37.06, khobridge_level_shifters 20.39, khobridge_logic_switch 1.67, khobridge_chopper 12.03 and khobridge_ref_buffer 7.98 times their own device area, counted in the same way.
<!-- area end -->

## Layout

![Drawn leaves](layout.png)

Every drawn analog leaf, plotted from the GDS that the layout scripts write (`make layout-plot`).
