# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures are from schematic
simulations in ngspice unless an entry says otherwise.

## Op-amp

- **False operating point with a bare reference source.** A 10 uA current source straight into ibias let
  the operating point settle on a false solution at slow_cold (4 A of supply current). The block benches
  now sink the reference through an NMOS mirror, as khobridge_bias does.
- **Reference error from the test mirror.** Without a cascode, the mirror's Vds mismatch raised the
  reference by about 10 % (329 uA total). The block benches use a cascoded sink.
- **Flicker noise over budget at the planned sizes.** At gm/ID 15 and W L near 100 um2, equation 4.36 of
  "Noise and Its Analysis" with the kit's flicker constant (K about 2.4e-24 V2F) gives several times the
  30 uV allowed at the held output, and still 34.5 uV at L = 3 um. The pair now runs at gm/ID 18.5 with
  L = 2 um and W = 1560 um, and the NMOS load at L = 8 um.
- **Pre-charge phase margin set by the pair's capacitance.** The pair's input capacitance (about 7 pF) with
  Rf in parallel with Rin (about 37 kohm) puts a feedback pole near 0.5 MHz. At W = 1800 um the margin was
  62 degrees at slow_cold. W = 1560 um gives 64.3 degrees, at some cost in flicker.

## Bias generator

- **Detector sink too strong.** The bias_good detector's sink was first one 0.5/40 um NMOS, which drew about
  5 uA after a misread table entry. It is now three 40 um devices in series, about 1.2 uA over corners.
- **bias_good glitch with the core at zero.** Gate charge of the pwr-gated long devices coupled into the
  detector nodes and lifted bias_good for about 0.2 us at the pwr edge. Only the rail-side devices of each
  stack are switched now.
- **bias_good held high down to 0.8 V.** The multiplier keeps running far below the op-amp's headroom, so a
  slow vdda ramp could flag a dead sample as ready. A long diode in the detector's copy path makes
  bias_good fall at 1.3 to 2.3 V over corners. Two diodes raised the threshold to 2.85 V at tt, and
  bias_good never rose at slow_cold.
- **Start-up kick.** The start-up device at L = 2 um injected up to 40 uA while bias_good was low. It is now
  L = 8 um.
- **Timestep too small.** ngspice stopped at the pwr edge on internal stack nodes with no capacitance.
  Estimated wire loads on those nodes fixed it.

## Switches, sample-and-hold and test mux

- **PMOS drain leakage into the summing node.** In the kit's model the hv PMOS drain leaks about 5 pA per
  um of width at fast_hot, set by W and not by the drain area. With their wells on vdda, the switch PMOS
  put 0.36 to 0.7 nA into sum. The short and Cf-plate switches now have their wells on vcm (7 pA).
- **Held droop from the same leakage.** The hold switch PMOS drooped held by 24 uV/us at fast_hot. Its well
  is now on out (0.08 uV/us).
- **Half-size dummies left a 1.45 mV pedestal.** The hold edge is fast against the source impedance, so
  more than half of each channel's charge lands on held. The dummies are 1.25 times (NMOS) and 0.75
  times (PMOS) the switch, which leaves at most 0.52 mV in the block bench.
- **Test-mux leakage into held.** The held path with its PMOS well on vdda leaked 270 pA. It is now a
  T-switch whose middle node is tied to out while off (0.4 pA).
- **Operating point with floating nodes.** The pedestal bench's operating point failed at slow_cold because
  held and the ADC capacitor floated with track low at t = 0. The bench now starts in track.

## Whole circuit

- **No operating point for the whole circuit.** gmin and source stepping failed, and the transient
  operating point left the output 0.2 V off because it stopped before the 8 us filter had settled. The
  test bus and the open plates have no DC path in the tracking state. The configuration now sets
  rshunt = 1e12 (under 2 pA on any node), and the operating point converges by gmin stepping.
- **Timestep too small beside the clocked gate netlist.** With the sequencer as transistors, ngspice gave
  up within a few nanoseconds of a clock edge once the analog blocks were awake, each time at another
  node. The d_cosim chain never failed, because only ten buffers switch there. A 20 ns clock edge, looser
  tolerances, gmin and maxord did not help. cshunt = 1e-16 (0.1 fF on every node) did. The clock also
  moved from 100 ohm to 1 kohm, which is closer to a small clock buffer and removed one of the failures.
- **Timestep too small in the long power run.** With the gate netlist awake, the power run over 76 us
  stopped with timestep too small 1 to 2 ns into a clock edge in SETTLE (57.5 us at tt after 13 minutes,
  22.5 us at fast_hot), where only the counter switches. In scratch runs at tt, cshunt = 1e-15, trap,
  reltol = 1e-3, abstol = 1e-13, itl4 = 100 and a kit clock buffer in front of clk each failed at another
  edge; a 2 ns step limit with trtol = 1 ran through 35 us but took 21 minutes. The cause was not found.
  The power bench now ends at 17 us, after five awake cycles in PRECHARGE, and runs through at tt and
  fast_hot in 5 to 7 minutes (`signoff sim` of the power bench, schematic). A bench that meets this
  again gets no figure and fails, as a time-out or a stopped run does.

## Sleep current

- **Standard-cell leakage alone exceeds the sleep bar at fast_hot.** The plan gave the clock-gated
  sequencer 0.3 uA. The power bench at fast_hot (ff, 3.6 V, 1.32 V, 125 C; `signoff sim` of the power
  bench, schematic) read 3.22 uA in all, of which 3.18 uA from vddd and 0.047 uA from vdda. The gate
  netlist alone in sleep (a scratch deck at fast_hot, schematic) drew 3.12 uA with the clock running and
  2.68 uA with it stopped, so leakage of the 91 kit cells is most of it; the Liberty file's leakage at
  slow, 1.08 V and 125 C puts 62 % of it in the 24 flops. The clock gate works. Scaling these figures
  (not simulated), a sequencer cut to the 15 flops that hold state, count and synchronisers would still
  draw about 2 uA. Not fixed yet: the fix is to cut the
  supply of the awake logic in SLEEP (a header switch with isolated outputs, keeping only the en
  synchroniser and the clock gate on vddd), an architecture change that gets its own review. The row
  sleep stays in signoff/pending with its figure.
