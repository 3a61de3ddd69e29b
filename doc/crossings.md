# Block benches at the crossings

The locked corners (tt, slow_cold and fast_hot) move process, supplies, temperature and passives together.
The specification's ranges also allow the crossings that these three leave out, so we ran each analog
block's own testbench at 24 crossing corners as well. Every row that the block benches judge is met at
all 27 corners, and every run completed.

## What was run

The crossing corners are ss, ff, sf and fs at vdda 3.0 V and 3.6 V (vddd 1.08 V and 1.32 V with them),
at -40 C and 125 C. The passives (res, cap and hbt) sit at the extreme opposite to the MOS: ss with bcs,
ff with wcs, and sf and fs with both. A name such as sf_36_m40_bcs reads process, vdda, temperature and
passives. The three locked corners were run with them.

Each bench was run on its own with

    signoff sim sweeps/crossings.toml BENCH

for BENCH in bias_start, opamp_ol, loop, sh_pedestal, switches_ron, mux_ron, level_shift, powerup and rail. The
figures
are in build/signoff/crossings.sim.BENCH/spec/values.csv, and each corner's deck and log in
build/signoff/crossings.sim.BENCH/spec/BENCH/CORNER/.

- The runs were made on 2026-12-25 on the sources committed with this note (the estimated wire loads
  between the filter's cells in khobridge_filter, and the 20 fF capacitor on bias_good_b in
  khobridge_level_shifters, were already in place).
- khobridge_opamp and khobridge_passives are simulated from their extracted layouts (Magic, capacitance
  only, from build/layout). Every other block is simulated from its schematic.
- opamp_ol is the op-amp alone, so its figures are wholly extracted. The loop bench places the extracted
  op-amp and passives among schematic switches, bias generator, sample-and-hold, test mux and level
  shifters, which is why signoff labels its values as schematic.
- The powerup bench was added and run on 2026-12-26, on the sources committed with its section below,
  with the level shifters drawn as well. Its runs alone used `-j 1`. The other benches have not been run
  again since the shifters were drawn.
- The rail bench was added to the sweep and run on 2026-12-26, with all eight leaves drawn.
- This sweep is outside CI. Nothing in it gates a release.

| Bench | Wall time | Values |
|---|---|---|
| bias_start | 33 s | 27 |
| opamp_ol | 17 s | 54 |
| loop | 54 s | 108 |
| sh_pedestal | 36 s | 54 |
| switches_ron | 3 s | 27 |
| mux_ron | 2 s | 27 |
| level_shift | 120 s | 27 |
| powerup | 1002 s | 108 |
| rail | 1081 s | 54 |

Wall times are for all 27 corners, which signoff runs in parallel (powerup one at a time), on a machine
shared with other jobs.

## Worst cases

| Row | Figure | Limit | Worst at the locked corners | Worst at all 27 corners |
|---|---|---|---|---|
| bias_start | start-up time | at most 10 us | 0.183 us (slow_cold) | 0.183 us (slow_cold) |
| opamp_a0 | open-loop gain | at least 80 dB | 99.8 dB (fast_hot) | 99.1 dB (ff_30_125_wcs) |
| opamp_unity_pm | unity-gain phase margin into 40 pF | at least 45 deg | 100.3 deg (fast_hot) | 98.1 deg (ss_30_125_bcs) |
| pm | filter loop phase margin, every case | at least 55 deg | 72.1 deg (fast_hot) | 69.1 deg (sf_36_m40_bcs) |
| hold_ron | hold switch on-resistance | at most 2000 ohm | 981 ohm (slow_cold) | 1252 ohm (ss_30_125_bcs) |
| hold_pedestal | hold pedestal | at most 1 mV | 0.412 mV (fast_hot) | 0.527 mV (sf_36_m40_bcs) |
| switch_leakage | leakage into sum | at most 100 pA | 10.79 pA (fast_hot) | 10.79 pA (fast_hot and ff_36_125_wcs) |
| mux_ron | test mux on-resistance | at most 2000 ohm | 1231 ohm (slow_cold) | 1494 ohm (ss_30_125_bcs) |
| shifter_powerup | shifters start asleep | at least 1 | 1 | 1 at every corner |

The crossings find a worse case than the locked corners for six rows, and none of them comes close to
its limit.

- The on-resistance of the hold switch and the test mux is worst with slow MOS at 3.0 V and 125 C, not
  at slow_cold. hold_ron rises by 28 % over slow_cold and still has 37 % margin, and mux_ron keeps 25 %.
- The lowest phase margin of the filter loop is in pre-charge with the test bus on, at sf_36_m40_bcs.
  With the passives at bcs the pre-charge crossing rises to 190 to 247 kHz (125 to 165 kHz at wcs,
  174 kHz at tt), and the margin falls by 3.4 to 4.3 deg against the same MOS corner at wcs. At 69.1 deg
  it clears the 55 deg bar for the extracted core by 14 deg, and would also clear the 60 deg bar for a
  schematic op-amp.
- The pedestal grows with vdda, with cold and with the hold capacitor at bcs, and is largest at
  sf_36_m40_bcs (0.527 mV against 1 mV).
- Leakage into sum depends on the MOS alone, so fast_hot and ff_36_125_wcs give the same 10.79 pA.

## Op-amp and filter loop

The op-amp and passives are extracted. The worst value in each column is in bold. Loop cases are track and
pre-charge, each with the test bus off and on.

| Corner | opamp_a0 (dB, min 80) | opamp_unity_pm (deg, min 45) | pm track, bus off (deg, min 55) | pm track, bus on (deg, min 55) | pm pre-charge, bus off (deg, min 55) | pm pre-charge, bus on (deg, min 55) |
|---|---|---|---|---|---|---|
| tt | 102.7 | 111.3 | 128.4 | 118.1 | 74.6 | 73.7 |
| slow_cold | 103.8 | 102.5 | 130.8 | 120.1 | 75.5 | 74.6 |
| fast_hot | 99.8 | 100.3 | 124.7 | 114.7 | 73.1 | 72.1 |
| ss_30_m40_bcs | 103.8 | 105.5 | 127.1 | 116.2 | 71.6 | 70.6 |
| ss_30_125_bcs | 100.3 | **98.1** | **121.7** | **113.0** | 74.0 | 73.0 |
| ss_36_m40_bcs | 104.6 | 105.5 | 129.4 | 117.3 | 70.9 | 69.9 |
| ss_36_125_bcs | 101.2 | 98.2 | 123.3 | 113.8 | 73.6 | 72.5 |
| ff_30_m40_wcs | 103.2 | 99.2 | 132.6 | 121.3 | 75.0 | 74.1 |
| ff_30_125_wcs | **99.1** | 114.4 | 126.2 | 117.6 | 77.1 | 76.3 |
| ff_36_m40_wcs | 103.9 | 99.1 | 134.8 | 122.7 | 74.3 | 73.4 |
| ff_36_125_wcs | 99.8 | 114.5 | 128.2 | 119.0 | 76.7 | 75.9 |
| sf_30_m40_wcs | 103.8 | 100.8 | 131.8 | 120.6 | 74.9 | 74.0 |
| sf_30_m40_bcs | 103.8 | 104.8 | 128.0 | 116.5 | 70.9 | 69.8 |
| sf_30_125_wcs | 100.1 | 113.1 | 125.6 | 117.1 | 77.0 | 76.2 |
| sf_30_125_bcs | 100.1 | 98.6 | 122.4 | 113.3 | 73.4 | 72.4 |
| sf_36_m40_wcs | 104.5 | 100.7 | 134.1 | 122.1 | 74.3 | 73.4 |
| sf_36_m40_bcs | 104.5 | 104.8 | 130.1 | 117.7 | **70.2** | **69.1** |
| sf_36_125_wcs | 101.0 | 113.3 | 127.6 | 118.3 | 76.6 | 75.8 |
| sf_36_125_bcs | 101.0 | 98.7 | 124.1 | 114.2 | 72.9 | 71.9 |
| fs_30_m40_wcs | 103.3 | 101.0 | 131.6 | 120.8 | 75.6 | 74.7 |
| fs_30_m40_bcs | 103.3 | 105.7 | 127.9 | 116.6 | 71.7 | 70.7 |
| fs_30_125_wcs | 99.4 | 114.0 | 125.4 | 117.1 | 77.6 | 76.8 |
| fs_30_125_bcs | 99.4 | 99.6 | 122.2 | 113.4 | 74.1 | 73.2 |
| fs_36_m40_wcs | 104.0 | 100.9 | 134.1 | 122.3 | 74.9 | 74.1 |
| fs_36_m40_bcs | 104.0 | 105.7 | 130.1 | 117.9 | 71.0 | 69.9 |
| fs_36_125_wcs | 100.2 | 114.1 | 127.3 | 118.4 | 77.2 | 76.4 |
| fs_36_125_bcs | 100.2 | 99.7 | 123.9 | 114.3 | 73.7 | 72.7 |

## Schematic blocks

These blocks are simulated from their schematics. The worst value in each column is in bold.
shifter_powerup is a pass flag and is 1 at every corner.

| Corner | bias_start (us, max 10) | hold_ron (ohm, max 2000) | hold_pedestal (mV, max 1) | switch_leakage (pA, max 100) | mux_ron (ohm, max 2000) | shifter_powerup (min 1) |
|---|---|---|---|---|---|---|
| tt | 0.142 | 798 | 0.313 | 3.34 | 938 | 1 |
| slow_cold | **0.183** | 981 | 0.228 | 3.02 | 1231 | 1 |
| fast_hot | 0.125 | 702 | 0.412 | **10.79** | 800 | 1 |
| ss_30_m40_bcs | 0.165 | 981 | 0.275 | 3.02 | 1231 | 1 |
| ss_30_125_bcs | 0.158 | **1252** | 0.252 | 9.34 | **1494** | 1 |
| ss_36_m40_bcs | 0.122 | 837 | 0.438 | 3.62 | 960 | 1 |
| ss_36_125_bcs | 0.134 | 1081 | 0.309 | 10.09 | 1212 | 1 |
| ff_30_m40_wcs | 0.152 | 648 | 0.289 | 3.02 | 790 | 1 |
| ff_30_125_wcs | 0.158 | 859 | 0.194 | 10.03 | 1012 | 1 |
| ff_36_m40_wcs | 0.126 | 523 | 0.436 | 3.62 | 609 | 1 |
| ff_36_125_wcs | 0.141 | 702 | 0.325 | **10.79** | 800 | 1 |
| sf_30_m40_wcs | 0.164 | 740 | 0.289 | 3.02 | 935 | 1 |
| sf_30_m40_bcs | 0.147 | 740 | 0.350 | 3.02 | 935 | 1 |
| sf_30_125_wcs | 0.163 | 967 | 0.199 | 9.84 | 1171 | 1 |
| sf_30_125_bcs | 0.143 | 967 | 0.244 | 9.84 | 1171 | 1 |
| sf_36_m40_wcs | 0.130 | 593 | 0.436 | 3.62 | 702 | 1 |
| sf_36_m40_bcs | 0.115 | 593 | **0.527** | 3.62 | 702 | 1 |
| sf_36_125_wcs | 0.144 | 787 | 0.303 | 10.59 | 909 | 1 |
| sf_36_125_bcs | 0.127 | 787 | 0.382 | 10.59 | 909 | 1 |
| fs_30_m40_wcs | 0.167 | 854 | 0.233 | 3.02 | 1033 | 1 |
| fs_30_m40_bcs | 0.150 | 854 | 0.281 | 3.02 | 1033 | 1 |
| fs_30_125_wcs | 0.168 | 1102 | 0.191 | 9.46 | 1284 | 1 |
| fs_30_125_bcs | 0.150 | 1102 | 0.231 | 9.46 | 1284 | 1 |
| fs_36_m40_wcs | 0.132 | 719 | 0.372 | 3.62 | 820 | 1 |
| fs_36_m40_bcs | 0.117 | 719 | 0.450 | 3.62 | 820 | 1 |
| fs_36_125_wcs | 0.146 | 935 | 0.249 | 10.18 | 1046 | 1 |
| fs_36_125_bcs | 0.130 | 935 | 0.321 | 10.18 | 1046 | 1 |

## Level shifters at power-up

The powerup bench starts the whole analog circuit from 0 V in both supply orders and stops at en, with
the level shifters, the op-amp and the passives extracted from their layouts and the other blocks from
their schematics. Each true shifter output and bias_good_l must stay low, and each complement must sit
at vdda once both supplies are up. The rows hold the project's bars (400 mV and 50 mV), and the
shifters are designed to keep the true outputs under 300 mV.

Every corner keeps the true outputs under 202 mV. The highest values are with slow MOS at -40 C
(ss_30_m40_bcs and ss_36_m40_bcs), where the hv NMOS that holds each output down has its highest
threshold, and they are about 20 mV above the 182 mV of slow_cold. The complements never fall more than 0.11 mV short of vdda. The worst value
in each column is in bold.

| Corner | powerup_high_vdda_first (mV, max 400) | powerup_high_vddd_first (mV, max 400) | powerup_low_vdda_first (mV, max 50) | powerup_low_vddd_first (mV, max 50) |
|---|---|---|---|---|
| tt | 139.5 | 148.6 | 2.2e-05 | 0.0277 |
| slow_cold | 176.9 | 181.8 | 2.3e-05 | 0.0313 |
| fast_hot | 80.9 | 84.4 | **3.9e-04** | 0.0302 |
| ss_30_m40_bcs | 194.3 | 196.8 | 2.3e-05 | 0.0316 |
| ss_30_125_bcs | 123.2 | 128.8 | 6.8e-05 | 0.0518 |
| ss_36_m40_bcs | **195.6** | **201.5** | 2.5e-05 | 0.0379 |
| ss_36_125_bcs | 125.9 | 134.3 | 7.5e-05 | 0.0591 |
| ff_30_m40_wcs | 134.3 | 143.3 | 1.3e-05 | 0.0158 |
| ff_30_125_wcs | 71.9 | 74.9 | 3.5e-04 | 0.0292 |
| ff_36_m40_wcs | 135.6 | 147.7 | 1.3e-05 | 0.0167 |
| ff_36_125_wcs | 74.1 | 78.3 | 3.9e-04 | 0.0298 |
| sf_30_m40_wcs | 165.7 | 165.2 | 1.5e-05 | 0.0179 |
| sf_30_m40_bcs | 181.7 | 178.1 | 1.5e-05 | 0.0181 |
| sf_30_125_wcs | 112.0 | 117.7 | 6.9e-05 | 0.0320 |
| sf_30_125_bcs | 129.0 | 141.9 | 7.0e-05 | 0.0324 |
| sf_36_m40_wcs | 167.0 | 169.6 | 1.5e-05 | 0.0190 |
| sf_36_m40_bcs | 183.2 | 182.8 | 1.6e-05 | 0.0193 |
| sf_36_125_wcs | 104.7 | 109.7 | 1.3e-04 | **0.1077** |
| sf_36_125_bcs | 121.2 | 133.1 | 7.3e-05 | 0.0332 |
| fs_30_m40_wcs | 145.4 | 156.1 | 1.9e-05 | 0.0248 |
| fs_30_m40_bcs | 159.6 | 170.5 | 1.9e-05 | 0.0251 |
| fs_30_125_wcs | 80.5 | 88.8 | 2.4e-04 | 0.0423 |
| fs_30_125_bcs | 88.0 | 96.3 | 2.4e-04 | 0.0427 |
| fs_36_m40_wcs | 146.7 | 160.4 | 2.0e-05 | 0.0297 |
| fs_36_m40_bcs | 161.1 | 175.1 | 2.0e-05 | 0.0281 |
| fs_36_125_wcs | 83.0 | 93.6 | 2.7e-04 | 0.0455 |
| fs_36_125_bcs | 90.7 | 101.4 | 2.7e-04 | 0.0459 |

## Logic rail and header

The rail bench runs the routed power control and sequencer on the kit's cells behind the drawn header
and its decoupling, from vddd at 0 V through the wake-up and five awake clock edges. In CI the same
rows are taken from the power bench at the three locked corners, and this bench runs only here. Its
rows hold the project's bars at every corner: the lowest vddd_seq over the awake edges stays at or
above 0.970 of vddd (at ff_30_125_wcs), and the rail reaches 0.95 of vddd within 0.211 us of switch_on
(at slow_cold). The worst value in each column is
in bold.

The bench was run on 2026-12-26 with every leaf drawn, with `-j 7`, in 1081 s of wall time and 7235 s
of CPU time, and no run printed an error or a timestep failure.

| Corner | header_rail_min (V/V, min 0.95) | header_rail_up (us, max 1) |
|---|---|---|
| tt | 0.9751 | 0.121 |
| slow_cold | 0.9744 | **0.211** |
| fast_hot | 0.9719 | 0.097 |
| ss_30_m40_bcs | 0.9752 | 0.211 |
| ss_30_125_bcs | 0.9745 | 0.182 |
| ss_36_m40_bcs | 0.9755 | 0.114 |
| ss_36_125_bcs | 0.9748 | 0.123 |
| ff_30_m40_wcs | 0.9752 | 0.125 |
| ff_30_125_wcs | **0.9700** | 0.133 |
| ff_36_m40_wcs | 0.9752 | 0.081 |
| ff_36_125_wcs | 0.9711 | 0.097 |
| sf_30_m40_wcs | 0.9743 | 0.131 |
| sf_30_m40_bcs | 0.9751 | 0.131 |
| sf_30_125_wcs | 0.9721 | 0.133 |
| sf_30_125_bcs | 0.9728 | 0.133 |
| sf_36_m40_wcs | 0.9746 | 0.083 |
| sf_36_m40_bcs | 0.9753 | 0.083 |
| sf_36_125_wcs | 0.9726 | 0.097 |
| sf_36_125_bcs | 0.9734 | 0.097 |
| fs_30_m40_wcs | 0.9753 | 0.194 |
| fs_30_m40_bcs | 0.9760 | 0.194 |
| fs_30_125_wcs | 0.9737 | 0.177 |
| fs_30_125_bcs | 0.9745 | 0.177 |
| fs_36_m40_wcs | 0.9755 | 0.110 |
| fs_36_m40_bcs | 0.9762 | 0.110 |
| fs_36_125_wcs | 0.9741 | 0.122 |
| fs_36_125_bcs | 0.9748 | 0.122 |


## Differential mode loops

The loop_diff bench (both chopper phases tracking and pre-charging, pre-charge with the test bus on, and
the park plate buffer's own loop into the parked plate and into its own node) was run on 2026-12-26 at
the 27 corners with every leaf from its schematic (`signoff sim sweeps/crossings.toml loop_diff
--schematic`), on the sources committed with this note, while other jobs shared the machine. The plan
asks for at least 60 degrees there.

| Loop | Worst at the locked corners | Worst at the crossings that ran |
|---|---|---|
| filter loop, differential pre-charge with the test bus on | 72.2 deg (fast_hot) | 69.3 deg (sf_36_m40_bcs) |
| park plate buffer into the parked plate | 68.0 deg (fast_hot) | 65.8 deg (sf_36_m40_bcs) |

- 25 of the 27 corners completed and met 60 degrees in every case, with at least 5.8 degrees to spare.
- At sf_30_125_wcs and sf_30_125_bcs (slow NMOS, fast PMOS, 3.0 V, 125 C) the runs did not finish within
  signoff's 30 minutes. The first two cases printed the same unity crossing (1379 kHz) for tracking and
  pre-charge, which means that the operating point there was not the awake circuit's, and rppd warned of
  voltages beyond its range. A rerun of these two corners alone on the same day (`signoff sim
  sweeps/crossings.toml loop_diff --corner sf_30_125_wcs,sf_30_125_bcs --schematic`, stopped by hand after
  the first cases) lost the operating point in 4 of the first 6 analyses at each: gmin stepping, source
  stepping and the transient operating point all failed (see the design failure notes, operating points
  lost in mismatch samples). These two corners are open, and signoff/pending lists them.

## Run notes

No run log holds an error, a failed measure or a timestep failure. The only warnings are rppd vmax
warnings from the OSDI model (opamp_ol at tt and fs_30_m40_wcs, loop at the four sf corners at -40 C).
They are printed while the operating point is still being searched, before gmin stepping completes, and
none is printed during an analysis. The powerup runs print no warning.
