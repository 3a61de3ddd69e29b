# khobridge

khobridge is a duty-cycled front end for resistive bridge sensors in IHP SG13G2. On a wake request it
powers a beta-multiplier bias and a Miller two-stage op-amp, lets an inverting active-RC low-pass
(gain -10, pole 20 kHz) settle on the bridge voltage, and hands the chip's ADC a held sample on a
transmission-gate sample-and-hold. The analog blocks run on sg13_hv MOS from vdda (3.0 to 3.6 V) over
-40 to 125 C. A SystemVerilog sequencer on the 1.2 V standard cells runs the wake-up and the test modes
through a bank of level shifters.

```
 bridge: vcm + vin behind 1 kohm
   |
  vin --Ra 20k--+--Rb 20k--+-- sum --(-)                        track
                |          |    |     op-amp -- out --+--[TG]--+-- held --> ADC (switch on sample, 1 pF)
     short: to vcm   Cinj 2 pF  |  vcm (+)     |      |        Chold 10 pF
                plate: vcm/vtest|              |      +--[test mux]-- atb <-- held
                                +-- Cf 19.4 pF (plate cfa: vcm or sum) --+-- fb (joined to out)
                                +-- Rf 410k ----------------------------+
  [bias: beta multiplier, start-up] --> op-amp tail and second stage; bias_good -->+
  [level shifters: 8 up, 1 down] <--> power control on vddd (clk, en, ready, sample)
                                        |  header, isolation, gated clock
                                   sequencer on vddd_seq (off in SLEEP)
```

The wake-up pre-charges the feedback capacitor. The sequencer first parks the summing-node plate of Cf
on vcm, so the loop closes through Rf alone with a noise gain of 11 and the op-amp charges Cf and Chold
to the final output in about 1 us. After a one-cycle gap Cf is switched onto the summing node, which
leaves only millivolts to settle with the 8 us filter time constant, and the sample is held 32 cycles
later.

In SLEEP the sequencer has no supply. A thick-oxide PMOS header (khobridge_logic_switch, with 16.7 pF of
hv NMOS decoupling) connects vddd to its rail vddd_seq, and a 19-cell power control on vddd, which
keeps running from the free clock, synchronises en, opens the header one cycle before it releases the
sequencer's reset and clock, and holds every output that leaves the switched rail at 0 through an AND
gate with live. A wake-up therefore takes two cycles more than the sequencer alone.

## Results

Every figure below comes from one run of `.ci/run` on a clean clone with an empty HOME on 2026-12-25,
called run S3 here, on the sources committed with this table (this README aside). The op-amp and the filter's passives are simulated from their extracted layouts (Magic,
capacitance only) in every bench, and every other block from its schematic, so a figure from the whole
circuit is marked "extracted core". The limits are the specification's. Worst is over the corners tt,
slow_cold and fast_hot unless the row names one corner.

| Row | Limit | tt | Worst (corner) | Source | Status |
|---|---|---|---|---|---|
| Wake-up, en to held within 1 mV, 100 mV input | at most 100 us | 56.50 us | 56.50 us (slow_cold) | extracted core, S3 | met |
| Held gain, two wake-ups at +100 and -100 mV | -10.1 to -9.9 | -9.992 | -9.969 (fast_hot) | extracted core, S3 | met |
| Held output noise, .noise 1 Hz to 1 MHz plus kT/C of the hold capacitor (estimate) | at most 150 uV | 59.3 uV | 71.0 uV (fast_hot) | extracted core, S3 | met |
| Phase margin, worst of four loop cases | at least 55 deg | 73.7 deg | 72.1 deg (fast_hot) | extracted core, S3 | met |
| Offset at the bridge input, mean +-3 sigma, 30 samples | within 6 mV | -0.53 to 0.79 mV | tt only | extracted core, S3 | met |
| Gain at 1 kHz, mean +-3 sigma of 20 samples | -10.1 to -9.9 | -10.006 to -9.964 | -10.020 to -9.947 (over corners) | extracted core, S3 | met |
| Active current, all supplies | at most 1000 uA | 313.7 uA | tt only | extracted core, S3 | met |
| Sleep current, all supplies, clock running, before a wake-up and after one | at most 2 uA | 0.170 uA | 1.410 uA (fast_hot) | extracted core, S3 | met |
| Bias start-up to 95 % | at most 10 us | 0.142 us | 0.183 us (slow_cold) | schematic, S3 | met |
| Model against transistors, noise | within 1.5 dB | | | model not built | in signoff/pending |
| Sequencer bench and flow | | | | not built as signoff benches | in signoff/pending |

Phase margin at tt in each loop case (S3): tracking with the test bus off 128.4 deg, tracking with
the bus on 118.1 deg, pre-charge with the bus off 74.6 deg, pre-charge with the bus on 73.7 deg. Sleep
current reads the same before the first wake-up and after one (1.409 and 1.410 uA at fast_hot), because
the sequencer's rail is off in both; the always-on power control and its running clock are most of it.

The project's own rows (S3):

| Row | Limit | Worst (corner) | Source |
|---|---|---|---|
| rail_min, lowest vddd_seq at an awake clock edge over vddd | at least 0.95 | 0.973 (fast_hot) | power bench, S3 |
| rail_up, vddd_seq from switch_on to 0.95 of vddd | at most 1 us | 0.20 us (slow_cold) | power bench, S3 |
| pwr_delay, en to pwr at the level shifter's output | at most 5 us | 4.21 us (slow_cold) | power bench, S3 |
| late_vdda_ready, ready after held is within 1 mV, vdda 40 us late | at least 0 us | 0.999 us (slow_cold) | late_vdda bench, S3 |
| shifter_high, true shifter outputs and bias_good_l before en, from 0 V | at most 400 mV | 388 mV (slow_cold, vdda first) | chain, test_modes and power benches, S3 |
| shifter_low, complement outputs below vdda before en | at most 50 mV | 0.15 mV | as above, S3 |
| tm_step, step mode | -25 to -12 mV | -22.1 mV (slow_cold) | test_modes bench, S3 |
| tm_short_rejection, short mode | at most -40 dB | -51.1 dB (slow_cold) | test_modes bench, S3 |

The glitch behind shifter_high comes while vdda passes about 0.7 V, where no switch of the chain
conducts, and the 400 mV bar is where an hv NMOS still passes under 0.1 uA a um at ff and 125 C. The
drawn cells are judged on their own in signoff/khobridge_opamp.toml (phase margin of the op-amp alone in
unity gain into 40 pF, 100.3 deg worst, and an area of 87 650 um2) and signoff/khobridge_passives.toml (the gain ratio,
and an area of 49 810 um2); both end SIGNOFF PASS with zero DRC errors in the kit's KLayout deck and an
LVS match. `make test` also measures LU.b and the wide-line spacing on both GDS files with
layout/rules.py, with no violation.

Outside CI, `make crossings` runs each block's own bench at the 24 crossings of the specification's
ranges that the three corners leave out; doc/crossings.md records the last run, in which every block row
held (lowest pre-charge phase margin 69.1 deg at sf_36_m40_bcs, extracted core). doc/layout.png shows the
drawn core, from `make layout-plot`.

Three planted faults, each a patch in tests/faults/ that signoff applies to a copy, check that the
checks bite. opamp_ties_dropped draws the op-amp's NMOS rows without their substrate ties and must fail
the kit's DRC (LU.b) in signoff/khobridge_opamp.toml. opamp_miller_quarter draws the Miller plates at
half their side and is caught by pm (29.5 deg at fast_hot in the faulted copy of run S3).
logic_switch_no_decap leaves the decoupling off vddd_seq. rail_min then reads 0.72 to 0.78, but the
faulted power run stops at slow_cold with a timestep too small, so signoff counts no catch, and the
fault stands as a listed miss in `signoff/pending`.

What is not met or not built yet is listed, with its reason, in `signoff/pending`, which CI prints.

## Running it

The project needs ngspice 45 with d_cosim, Icarus Verilog 13, Yosys, KLayout's Python module (for the
kit's PCells, found through `$PYTHON_EXE`), Python 3 with NumPy, pytest and gdstk, the IHP SG13G2 kit
under `$PDK_ROOT`, and `signoff`, the sign-off command installed on this machine. Only a run whose last
line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

On a fresh machine, the first command installs the Python packages, builds the logic's Icarus and
gate-level views and the drawn core, and runs the tests; the second runs the main job, the whole chain at
the typical corner:

```
python3 -m pip install pytest numpy gdstk && make test
signoff sim signoff/khobridge.toml chain --corner tt
```

`make test` is what CI runs before `signoff run` on each configuration in signoff/ (khobridge.toml, the
whole circuit, and khobridge_opamp.toml and khobridge_passives.toml, the drawn cells on their own).
`.ci/run` does both and prints `signoff/pending`. On this machine's 8 cores, `.ci/run` on a clean clone
with an empty HOME took 20 minutes 44 seconds in run S3 (1244 s, exit status 0), of which the
whole-circuit configuration took 12.4 minutes for its benches and 7.8 minutes for its planted faults. `make layout`
writes the GDS under build/layout, `make layout-plot` redraws doc/layout.png from it, and `make tables`
writes the gm/ID and driver delay tables that the sizes cite.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file, hand-written except khobridge_passives.sp, which khobridge/passives.py types out |
| benches/ | ngspice decks |
| rtl/, tb/ | the power control, the sequencer and their Icarus testbenches |
| flow/ | the Yosys script and the writer of the logic's transistor netlists |
| layout/ | gdstk scripts of the drawn core, the LU.b and wide-line spacing check, the layout picture |
| khobridge/ | Python: tables, op-amp sizing, passives, noise integrator, settling extractor, crossings |
| signoff/ | the configurations, the locked limits and the pending list |
| sweeps/ | the crossings configuration that khobridge/crossings.py writes, and the block benches' rows |
| tests/ | pytest, the rule cases and the planted faults |
| doc/ | design review, failure notes, crossings, layout picture |
