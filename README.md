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
  [level shifters: 8 up, 1 down] <--> sequencer on vddd (clk, en, tmode, atb_sel, ready, sample)
```

The wake-up pre-charges the feedback capacitor. The sequencer first parks the summing-node plate of Cf
on vcm, so the loop closes through Rf alone with a noise gain of 11 and the op-amp charges Cf and Chold
to the final output in about 1 us. After a one-cycle gap Cf is switched onto the summing node, which
leaves only millivolts to settle with the 8 us filter time constant, and the sample is held 32 cycles
later.

## Results

Every figure below is from the schematic (no block is drawn or extracted yet, and the model is not
built), from one run of `signoff run signoff/khobridge.toml` on 2026-12-25 of the sources committed
with this table, called run S1 here. The limits are the specification's. Worst is over the corners tt,
slow_cold and fast_hot unless the row names one corner.

| Row | Limit | tt | Worst (corner) | Source | Status |
|---|---|---|---|---|---|
| Wake-up, en to held within 1 mV, 100 mV input | at most 100 us | 54.50 us | 54.50 us (slow_cold) | schematic, S1 | met |
| Held gain, two wake-ups at +100 and -100 mV | -10.1 to -9.9 | -9.992 | -10.014 (slow_cold) | schematic, S1 | met |
| Held output noise, .noise 1 Hz to 1 MHz plus kT/C (estimate) | at most 150 uV | 60.6 uV | 72.3 uV (fast_hot) | schematic, S1 | met |
| Phase margin, worst of four loop cases | at least 55 deg | 62.7 deg | 60.7 deg (fast_hot) | schematic, S1 | met |
| Offset at the bridge input, mean -3 sigma to mean +3 sigma, 30 samples | within 6 mV | -0.56 to 0.77 mV | tt only | schematic, S1 | met |
| Gain at 1 kHz, mean +-3 sigma of 20 samples | -10.1 to -9.9 | -10.003 to -9.966 | -10.017 to -9.948 (over corners) | schematic, S1 | met |
| Active current, all supplies | at most 1000 uA | 313.6 uA | tt only | schematic, S1 | met |
| Sleep current, all supplies, clock running | at most 2 uA | 0.124 uA | 3.22 uA (fast_hot) | schematic, S1 | missed, in signoff/pending |
| Bias start-up to 95 % | at most 10 us | 0.142 us | 0.183 us (slow_cold) | schematic, S1 | met |
| Model against transistors, noise | within 1.5 dB | | | model not built | in signoff/pending |
| Sequencer bench and flow | | | | not built as signoff benches | in signoff/pending |

Phase margin at tt in each loop case (S1): tracking with the test bus off 98.3 deg at 2.04 MHz,
tracking with the bus on 89.5 deg at 1.91 MHz, pre-charge with the bus off 63.9 deg at 234 kHz,
pre-charge with the bus on 62.7 deg at 234 kHz. The sleep figure at tt comes from the power bench's tt
run in S1, which also prints it; the specification bounds sleep current at fast_hot only.

The project's own test-mode rows (S1, schematic): the step in step mode is -19.19 mV at tt (-15.9 to
-22.1 mV over corners, expected -14 to -22 mV), the input short leaves -52.2 dB of the bridge at tt
(-51.1 dB worst, slow_cold), and moving vtest by 1 V in a normal wake-up moves held by less than 0.1 uV,
the resolution of the measure.

What is not met or not built yet is listed, with its reason, in `signoff/pending`, which CI prints. In run
S1, signoff also notes that the operating points of the chain, power and test_modes benches converged
only by ngspice's transient fallback; their figures are taken after microseconds of transient, and the
power-up state of the level shifters in that fallback has not been examined yet.

## Running it

The project needs ngspice 45 with d_cosim, Icarus Verilog 13, Yosys, Python 3 with NumPy and pytest, the
IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command installed on this machine. Only a
run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is listed in `signoff/pending`.

On a fresh machine, the first command installs the Python packages, builds the sequencer's Icarus and
gate-level views and runs the tests; the second runs the main job, the whole chain at the typical corner:

```
python3 -m pip install pytest numpy && make test
signoff sim signoff/khobridge.toml chain --corner tt
```

`make test` is what CI runs before `signoff run signoff/khobridge.toml`. `.ci/run` does both and prints
`signoff/pending`. On this machine's 8 cores, `.ci/run` on a clean clone with an empty HOME took 7 minutes
7 seconds on 2026-12-25 (427 s, ending SIGNOFF OPEN). `make tables` writes the gm/ID and driver delay tables that the sizes cite.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file, hand-written except khobridge_passives.sp, which khobridge/passives.py types out |
| benches/ | ngspice decks |
| rtl/, tb/ | the sequencer and its Icarus testbenches |
| flow/ | the Yosys script and the writer of the sequencer's transistor netlist |
| khobridge/ | Python: tables, op-amp sizing, passives, noise integrator, settling extractor |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest |
| doc/ | design review, failure notes |
