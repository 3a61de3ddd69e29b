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
- **Pre-charge phase margin within 2 degrees of the bar at a crossing.** With 10 pF of Miller capacitance
  the pre-charge loop kept 60.7 degrees at fast_hot but fell near 57 degrees at a skewed crossing
  (slow NMOS, fast PMOS, 3.6 V, -40 C, low passives), before any extraction. Four 16.5 pF plates and a
  1.9 kohm nulling resistor (rppd, l = 14 um) move the second pole out against the unity crossing. The
  loop bench at the 27 corners of the crossings sweep now reads 69.1 degrees at worst with the op-amp and
  passives extracted (doc/crossings.md).
- **A loop case could print the previous case's margin.** A failed ngspice measure keeps the value of the
  vector it would have written, so a case whose unity crossing was not found printed the margin of the
  case before it. Each case now starts from a marker value and the run exits with an error if the
  crossing is missing.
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
  Estimated wire loads on those nodes fixed it. The drawn cell's extraction now gives the stack nodes
  5.5 fF (nstart) to 45 fF (ncopy) in place of the estimates (`signoff extract` of the bias generator's
  configuration), and the bias_start and chain benches ran through on it at tt and slow_cold.
- **Tie-strip vias off the grid.** The first drawing failed V1.a at four Via1 cuts of the substrate tie
  strips (0.195 um wide). A strip spreads its vias evenly over its length, and with a length that was no
  multiple of the grid the cut edges snapped apart. Each tie strip of the drawn leaves now ends where its
  vias fall on the grid.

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
- **held coupled to out and gate_p in the drawn cell.** In the first drawing the held tracks lay beside
  out and gate_p in the row channels, which gave 15 fF from held to out and 4.5 fF from held to gate_p
  (`signoff extract` of the sample-and-hold's configuration). Held tracks now lie beside vss or a free
  track only, which leaves 3.5 fF and 0.7 fF, and the pedestal at fast_hot fell from 0.653 to 0.606 mV
  (`signoff run` of the same configuration, extracted layout).
- **The noise bench lost the hold capacitance.** The noise bench took Chold for kT/C from the model
  instance of the hold capacitor, which the drawn cell splits into two plates under MIM.g with names that
  the extraction renumbers, so the run stopped at that line. A spare sample-and-hold in hold now gives
  the capacitance on held by an AC run, as the chain model does (10.12 pF at tt, `signoff sim` of the
  noise bench, extracted core).

## Level shifters

- **Outputs off their sleep state while the supplies come up.** Started from both supplies at 0 V (the
  chain bench, vdda first), the true outputs of the up shifters rose to 0.09 to 0.30 V while vdda passed
  0.8 V, and bias_good_l, the down shifter's output on vddd, rose to 0.35 V while vddd passed 0.4 V,
  because the hv PMOS of its first inverter is still off there while the kit inverter behind it already
  conducts. A 20 fF cap_cmim from vddd to bias_good_b lifts that node with vddd, and bias_good_l now stays
  under 71 mV (scratch deck of the shifters alone at tt, slow_cold and fast_hot, both supply orders).
  The true outputs still reached 0.39 V at slow_cold near vdda = 0.7 V (see the next entry); rows
  shifter_high (at most 400 mV) and shifter_low (at most 50 mV) bound both in the chain, test_modes and
  power benches.
- **True outputs lifted by their loads near vdda = 0.7 V.** Run S5 read 388 mV at slow_cold with vdda
  first. While vdda passes about 0.7 V no device of the shifter conducts, so out follows vdda through the
  gates of the switches it drives, whose wells and sources rise with vdda, and through XMp4's drain well,
  and mid floats low enough to open XMp4. The shifters alone with 20 fF grounded loads read only 92 mV
  there (`signoff sim` of a first version of the power-up bench at slow_cold, schematic), so the power-up
  bench now runs the whole analog circuit. On the power-up bench at slow_cold (schematic), a 40 fF cap_cmim
  from vdda to mid brought the peak from 386 to 275 mV with vdda first and from 298 to 274 mV with vddd
  first.
- **Coupling between the first drawn tracks.** The first drawing ran each shifter's Metal2 tracks in
  alphabetical order, so out lay beside node_b and out_b (6.0 and 5.1 fF) and node beside node_b (15.7 fF),
  and the nets that sit low in sleep were lifted with those that rise with vdda. The chain bench at slow_cold then read 461 mV (`signoff sim` of the
  chain bench, extracted shifters). The nets that sit low in sleep (node, mid_b, out) are now kept apart
  from those that sit high (node_b, mid, out_b) on every band and trunk, with a vss track on the low side
  and a vdda track on the high side, and out runs beside vss. The power-up bench then read 288 and 298 mV
  at slow_cold (vdda and vddd first, extracted shifters), and 80 fF on mid in place of 40 fF gained only 18
  and 11 mV. A 20 fF cap_cmim from out to vss brought it to 177 and 182 mV, and the chain bench to 177 mV
  at slow_cold (extracted shifters).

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
  22.5 us at fast_hot), where only the counter switches. The power bench was cut to 17 us for a time.
- **Timestep too small at the kit's flops.** With the power control on vddd and the sequencer behind the
  header, the power run stopped at every corner, 1 to 2 ns into one clock edge or another, or during the
  rail's rise after switch_on, always naming a node that was not the cause. A scratch deck of four
  sg13g2_dfrbpq_1 and a sg13g2_lgcp_1 alone, clocked at 1 MHz with 5 ns edges, stopped the same way
  within 2 to 15 us at slow_cold and tt, and one toggling flop at 77.5 us. In those decks and in the
  power deck, cshunt of 1 and 10 fF, trtol up to 1000, chgtol up to 1e-11, gmin 1e-10, reltol 1e-3, KLU,
  trap, backward Euler, a clock source of 1 ohm or 10 kohm and a kit buffer in front of clk each moved
  the stop to another edge; a floating input of an isolation gate brought it earlier. A step limit of
  0.2 ns let the small decks run 200 us, but would make the power run take hours. The power bench now
  writes its clock out every 0.2 ns through each edge and 0.4 ns past it, which bounds the step there
  only, and a pulse source that drives only its resistor was meant to bound it for the 300 ns of the
  rail's rise (but see "No step bound at switch-on" below).
  The four-flop deck so clocked ran 200 us at slow_cold and at tt.
- **Timestep too small while the sequencer's rail came up.** With the clock so written, the power run
  still stopped at tt and slow_cold while vddd_seq passed about 0.4 V and 0.55 V after switch_on, even
  with 0.05 ns steps there and with en held off the sequencer. A small deck of the header, the power
  control and the sequencer showed the cause: it stopped the same way with the decoupling as cap_cmim
  (whose model puts 55 mohm in series with the plate), and ran with no decoupling or with thick-oxide
  NMOS capacitors. The decoupling is now ten hv NMOS capacitors, which also take a third of the area.
- **No step bound at switch-on.** The pulse source meant to bound the step during the rail's rise had
  edges that filled its period (0.2 ns rise and fall, no width, 0.4 ns period), and ngspice set no
  breakpoints for it after its first edge, so the run took 10 ns steps there. It passed with the
  synthesised netlists, but with the routed ones it stopped at slow_cold 48 ns after switch_on, with
  vddd_seq at 0.46 V (a scratch deck of the header, both routed macros and the clock, slow_cold). The
  pulses now have a 0.2 ns width in a 0.8 ns period, which bounds the step to 0.2 ns, and the same
  scratch deck then ran through.
- **Timestep too small at the pwr edge with the routed netlists.** With both macros routed, the power
  run at fast_hot stopped at 14.504 us, 4 ns into the clock edge on which the sequencer enters
  PRECHARGE and the pwr, cf_vcm and track level shifters and the bias generator switch together. It
  stopped at the same instant with the step bounded to 0.2 and to 0.1 ns there, with gmin 1e-11, with
  itl4 = 100 and with abstol 1e-13, and ran through with chgtol at 1e-15 or 3e-15 or trtol at 5
  (`signoff sim` of the power bench at fast_hot, runs of 16 us, extracted core). The bench now sets
  chgtol = 1e-15 and bounds the step for 300 ns at that edge as well, and ran at all three corners so.
  In a whole signoff run the benches then took 21 minutes, set by the power bench at about 20 minutes
  a corner, against 12 minutes before, most of it on the awake clock edges with the analog blocks on. en
  is now held for 7 us in place of 13 us, which leaves six awake edges and 13.5 minutes a corner (three
  corners at once, `signoff sim` of the power bench, extracted core).
- **Rail figures moved to a short bench.** The planted decoupling fault reruns its row at every corner,
  and the power run with the routed netlists takes 13 to 20 minutes, so the rail's rise and droop are
  now measured by a rail bench of the routed logic and the header alone (about 4 minutes), which sees
  the same vddd_seq because nothing analog loads it.
- **The gate-current stop in the power bench, with the looser tolerances.** A deck of four kit flops
  that stopped with the kit's models ran through with abstol = 1e-11 and vntol = 5e-5, and the stop
  there most likely comes from the lv model's gate-current term, which stays as the kit has it. In the
  power bench these tolerances did not carry the run. With the clock and en as plain 5 ns pulses, no
  step bound and the default chgtol, it stopped 2 ns into the clock edge at 11.5 us at slow_cold (node
  clk) and on the falling edge at 16.0 us at fast_hot (node vcm). With the clock written point by point,
  the step sources and the default chgtol it stopped at the pwr edge at fast_hot (14.504 us, node
  xdut.pwr), as it did without them. Added to chgtol = 1e-15, they changed the run's CPU time by 2 % at
  tt. (`signoff sim` of scratch copies of the power bench, extracted core, 2026-12-26.)
- **Cheaper tolerances for the power bench.** The power run took 843 s of CPU at tt, against 8 minutes
  that CI allows a bench at one corner. The two pulse sources that bounded the step to 0.2 ns for 300 ns
  at switch_on and at pwr put about 3,000 forced time points into it, and chgtol = 1e-15 alone carried
  every corner through both places without them. trtol = 5 in place of chgtol = 1e-15 carried the pwr
  edge at fast_hot in 447 s, but stopped at slow_cold 47 ns after switch_on (12.547 us, node tmode0)
  unless the step source at switch_on came back, and with it the run cost more than with chgtol alone
  (642 s at slow_cold, and a tt run stopped by hand after 670 s). A 20 ns step limit in place of 10 ns,
  tried with trtol = 5, stopped at 1.46 us at slow_cold while vddd came up. The bench now has chgtol =
  1e-15 and no step source, and the runs below show it through, with en held for 7 us as in CI and for
  20 us, which adds 13 clock cycles with the analog blocks on. (`signoff sim` of the power bench and,
  for 20 us, of a copy with en_hold = 20u, extracted core, 2026-12-26.)

  | en held | Corner | CPU | Sleep before and after | Active | en to pwr |
  |---|---|---|---|---|---|
  | 7 us | tt | 578 s | 0.17035 and 0.17038 uA | 313.88 uA | 4.206 us |
  | 7 us | slow_cold | 574 s | 0.06029 and 0.05930 uA | 234.70 uA | 4.207 us |
  | 7 us | fast_hot | 563 s | 1.4458 and 1.4471 uA | 458.41 uA | 4.205 us |
  | 20 us | tt | 965 s | 0.17035 and 0.17038 uA | 313.80 uA | 4.206 us |
  | 20 us | slow_cold | 1009 s | 0.06029 and 0.05931 uA | 234.63 uA | 4.207 us |
  | 20 us | fast_hot | 973 s | 1.4458 and 1.4470 uA | 458.33 uA | 4.206 us |

  The stop depends on where the edges fall against the time steps, so a change to the logic, the flow or
  the bench can still bring it back. A new stop is met with the bench's tolerances and step bounds, and
  never with a changed model.
- **Larger step limits and KLU did not shorten the power run.** With all eight leaves extracted, the
  power run takes about 10 minutes of CPU a corner, over the 8 minutes that CI allows a bench. A 50 ns
  step limit, with a pulse source that bounds the step to 5 ns through the supply ramps, stopped at
  slow_cold at 11.5 us (en_sync's edge, node rst_n) after 513 s, no faster than the 10 ns limit to
  that point. A 25 ns limit and the KLU solver were each still running after 8 to 9 minutes at every
  corner and were stopped by hand. Most steps are set by the kit cells' edges and the truncation error,
  not by the step limit. (`signoff sim` of scratch copies of the power bench, extracted leaves,
  2026-12-26.)
- **Shorter sleep windows in the power bench.** en now rises at 8.3 us in place of 10.3 us, and each
  sleep figure is the mean over two whole clock cycles in place of three (6.3 to 8.3 us before the
  wake-up, and from three cycles after switch_on falls), which takes 3 us off the run. It ran through
  at every corner with en held for 7 us and for 20 us (`signoff sim` of the power bench and of a copy
  with en_hold = 20u, extracted leaves, 2026-12-26):

  | en held | Corner | CPU | Sleep before and after | Active | en to pwr |
  |---|---|---|---|---|---|
  | 7 us | tt | 598 s | 0.17197 and 0.17107 uA | 313.89 uA | 4.208 us |
  | 7 us | slow_cold | 601 s | 0.06136 and 0.05991 uA | 234.69 uA | 4.210 us |
  | 7 us | fast_hot | 599 s | 1.4447 and 1.4459 uA | 458.39 uA | 4.208 us |
  | 20 us | tt | 957 s | 0.17197 and 0.17107 uA | 313.80 uA | 4.208 us |
  | 20 us | slow_cold | 1010 s | 0.06136 and 0.05991 uA | 234.62 uA | 4.210 us |
  | 20 us | fast_hot | 953 s | 1.4447 and 1.4459 uA | 458.32 uA | 4.208 us |

  Each run now also stops once the rows of its supply are measured, because sleep is judged at 3.6 V
  and active current at 3.3 V only: below 3.45 V after the active window, and at 3.6 V after the second
  sleep window. These runs are the first part of the whole runs above, with the same figures. The
  fast_hot run still takes more than 8 minutes, so that bound of CI is not met by the power bench.
  `signoff sim` of the power bench at tt or slow_cold alone lists sleep (and at slow_cold active) as not
  measured, because it judges every row at the corner it is given.
- **The rail bench cost as much as a power run.** With the decoupling fault moved to the header's own
  bench, the rail bench of the routed logic and the header alone no longer needed to be short, and in a
  whole CI run it took 285 to 293 s a corner (clean clone, 2026-12-26). The power bench already carries
  the same logic, header and rail, so rail_min and rail_up are now taken from its awake edges (five
  edges after live, as on the rail bench) and the rail bench runs only at the crossings. The power bench
  read 0.9761, 0.9754 and 0.9730 of vddd and 0.122, 0.211 and 0.097 us at tt, slow_cold and
  fast_hot, against 0.975, 0.974 and 0.972 and 0.121, 0.211 and 0.097 us on the rail bench (`signoff
  sim` of both benches, extracted leaves), in 401, 424 and 570 s of CPU.
- **The decoupling fault moved to the header's own bench.** The fault reran the rail bench, about 4
  minutes a corner with the routed logic, at all three corners. The header's configuration now carries
  it on its own bench of the header, the decoupling and a 0.56 pC current load at each edge, which takes
  seconds. That bench first read a missing value in the faulted copy, because the current load pulls a
  rail without decoupling below ground and the bench took any negative low for a failed measure. Only
  the marker value now means a failed measure, and the faulted copy reads -6.1 of vddd at slow_cold
  (`signoff run` of the header's configuration, extracted leaf).
- **Decoupling too small at fast_hot.** The first header cell had one 10 pF cap_cmim on vddd_seq. The
  power bench at fast_hot (`signoff sim` of the power bench, extracted core) read 0.953 of vddd at the worst awake clock edge, against the 0.95 bar, because
  an edge of the kit's cells at 1.32 V took 0.56 pC, about twice the estimate from the Liberty file. The
  rail now has 16.7 pF at slow_cold and 18 pF at fast_hot.

- **The offset bench stopped at 100 ns steps.** To save CPU the offset bench had taken 100 ns steps, and
  in a whole CI run on a clean clone one of its 30 mismatch samples at tt stopped with timestep too
  small at the hold edge (8.0015 us, node vcm). It is back at 20 ns steps, and reads held 2 us after the
  hold edge in place of 10 us, which shortens each run by half and gives the same offset within 0.4 uV
  (0.6709 against 0.6713 mV at 3 sigma, `signoff sim` of the offset bench at tt with 30 samples,
  extracted leaves). The hold edge now comes 2 us after the start in place of 8 us, since the run starts
  from the settled tracking state: the 30 samples gave the same -0.4584 to 0.6432 mV as run S9
  (`signoff sim` at tt, extracted leaves, 2026-12-26), and one sample run alone took 16.3 s in place of
  21.5 s, most of it the operating point.

## Sleep current

- **Standard-cell leakage alone exceeded the sleep bar at fast_hot.** The plan gave the clock-gated
  sequencer 0.3 uA. The power bench at fast_hot (ff, 3.6 V, 1.32 V, 125 C; `signoff sim` of the power
  bench, schematic) read 3.22 uA in all, of which 3.18 uA from vddd and 0.047 uA from vdda. The gate
  netlist alone in sleep (a scratch deck at fast_hot, schematic) drew 3.12 uA with the clock running and
  2.68 uA with it stopped, so leakage of the 91 kit cells was most of it; the Liberty file's leakage at
  slow, 1.08 V and 125 C puts 62 % of it in the 24 flops. The sequencer now sits on vddd_seq behind a
  thick-oxide PMOS header (khobridge_logic_switch), which a 19-cell power control on vddd opens only
  while en is high, with the sequencer's outputs isolated by AND gates on vddd. Sleep current now
  reads 1.45 uA at fast_hot with the routed netlists, before a wake-up and after one (run S5 of the
  README, extracted core).

## Logic flow

- **Two clock trees in the power control.** The tree builder took the clock gate for a macro sink and
  split clk in two, each part with its own tree, which put six clock buffers on five sinks of an
  always-on macro. The power control's flow now skips clk in the tree builder (`set_cts_config
  -skip_nets`), and its slew and fanout still pass after routing.
- **Fill cells missing from the routed Verilog.** 6_final.v leaves out fill cells, so the routed SPICE
  netlist takes them from 6_final.def, and the writer stops if the two disagree on the logic cells.
- **An open output in the sequencer's tree.** The tree builder adds a dummy load inverter whose output
  is not connected. The netlist writer gives such an output a node of its own, but only for a pin that the
  cell's Liberty view declares an output, and still stops on a missing input.
- **Too many fill instances.** With fill_1 and fill_2 alone the sequencer had 818 fill instances. fill_4
  and fill_8 as well (still no decap) brought it to 283.
- **The seq bench gave no value in a faulted copy.** The testbench ends a failing scenario with $fatal,
  and signoff took the FATAL line in the bench's output for a run that could not finish, so the planted
  logic fault counted as an error, not a catch (whole CI run of 2026-12-25 before run S5). tb/run_tests.py
  now leaves that line out, since the failure count already carries it.
- **A stale gate netlist in the seq bench.** Yosys writes the gate-level Verilog beside its JSON in one
  recipe, and the Verilog's own rule had none, so make kept its old time and did not rebuild the
  gate-level testbench after the RTL changed. The faulted copy then passed on the gate netlists. The
  rule now has a recipe of its own.

## Differential chopped mode

- **Switch wells on ref stopped the wake-up.** With the wells of the short, park and sum switches on ref,
  the whole-circuit wake-up stopped with a timestep too small at the pwr edge in both modes, and so did a
  500 ohm resistor from vcm to ref in place of the chopper. ref is a high impedance behind the ref switch
  and, in the differential mode, the bridge. A junction on sum, mid or cfa that the wake-up lifts above its
  well lifts ref, ref lifts out through the non-inverting gain of 11, and out lifts sum through Rf again.
  The wells now sit on the park node, which the ref buffer holds at ref in the differential mode and the
  buffer cell ties to vcm in the single-ended mode. With the wells on vcm, the leakage into sum at fast_hot
  was 255 pA once ref sat 130 mV above vcm, against about 1 pA on a well that follows ref.
- **The chopper's non-overlap latch stopped the operating point.** Cross-coupled NOR gates, each fed back
  from the other path's gate, made break before make. Dynamic gmin, true gmin and source stepping and the
  transient operating point of the awake circuit all failed with them, and the chopper alone converged
  only by source stepping. Each path's NOR now takes its own select twice, once directly and once through
  two long-channel inverters, so a path opens at once and closes only after the delay, and nothing loops
  back through the switch gates. With L = 2 um in that chain the gap was 0.2 to 0.4 ns, because the closing
  path skips one 1 pF driver stage; L = 4 um gives 2.9 ns at slow_cold on the schematic.
- **Break before make too short.** With the NORs fed straight from the other path's NMOS gate, the gap was
  0.3 ns at pessimistic thresholds. Two L = 2 um inverters in each path raised it to 1.6 ns on the schematic
  and 6.2 ns extracted.
- **Chopper wiring in the 20 ohm path.** The rc extraction put about 4 ohm of wiring into the drive path
  and took the ref path from 131 to 204 ohm. The drive switches grew from 150u/375u to 200u/500u, and the
  drive and ref nets got a Metal2 track every 3 um with a via on every column (13.7 ohm and 156 ohm at tt).
- **Metal2 tracks shorted in the chopper drawing.** Tracks spaced 0.19 um apart shorted vin, vin_n and
  drive. A row's list of nets had repeated each net once per column, and is now built without repeats.
- **Ref buffer off state.** Pulling the first stage's output to vdda let the second input device conduct
  backwards into the tail and on through the mirror. The first stage and the tail go to vss instead, and
  the PMOS follower's drain is opened by a series NMOS.
- **Ref buffer slew.** A plain five-transistor follower at 15 to 24 uA of tail would have let Cf's 20 to
  60 uA of pre-charge current drag the park plate by about 1 V. The buffer has a class-AB source-follower
  output at about 17 uA quiescent, and the park plate moves 78 to 102 mV during a 2 V ramp of out at 3 V/us.
- **Timestep too small in the extracted buffer's loop bench.** The transient stopped at the corner of an
  11 us ramp with a 2 ns step. Pull-downs on the first stage and the tail in the off state and a 1 ns step
  carried it through.
- **held clamped through the hold switch's well.** With the well on out, held followed out down by 1.3 V
  in phase B. While isolate is high and the switch holds, the well now moves to vdda.
- **Well lift and tie overlapped.** A NAND-only decode had the lift and the tie conducting together for about
  110 ps over four edges. A NOR and three-inverter chain that waits for the other side's last stage removes
  the overlap at all three corners.
- **Pedestal grew with the new decode rows.** The wider rows lengthened the driver tracks, coupling gate_n
  and gate_p by 41 fF in place of 18 fF, and the extracted pedestal rose from 0.32 to 1.0 mV at tt. The
  decode rows now sit above the switch, no wider than the driver rows.
- **The mux's middle node on vdda drooped held.** Tying the held path's middle node to vdda left XPH1 at
  zero gate drive with 2.8 V across it, and held moved 12.8 mV over 44 us at fast_hot. The middle node stays
  on out, and only XPH1's well moves to vdda (4.5 mV on the schematic).
- **held2 stepped after its hold edge.** With isolate on swap, the second hold lifted its well right after
  its own hold edge and held2 stepped by 1.1 to 1.7 mV. out does not move after the phase B hold, so the
  second hold's isolate is tied low.
- **Two fanout buffers in the power control.** The fourteen isolation gates and three control loads on live
  passed the kit's fanout limit of 8, and the flow added two buffers (24 cells). The header is now driven
  from the switch flop's second output and the gates are split between live and the reset gate's output,
  23 cells with one flow buffer.
- **The reset gate was folded away.** Synthesis merged seq_rst_n = live and rst_n into three-input isolation
  gates, which undid the split. The reset gate is an instanced kit AND2.
- **The routed netlist refused sample2.** sample2 = track2 made one net with two port names, whose buffer
  the flow's placement removed. sample2 now leaves a gate of its own on the reset gate's net.
- **Timestep too small at the pwr edge with the new leaves.** The chain benches stopped at 14.5 us, where
  the bias, the op-amp and several shifters switch at once, and the stop came and went with small changes
  to unrelated cells. A tenth of the default charge tolerance carries the sequenced benches through, as it
  did the power bench.
- **Control vectors lost between plots.** In ngspice each analysis opens a plot of its own, so a vector made
  before a transient or in one ac run cannot be read after the next one. The phase gains, the differences of
  the common-mode bench and the half supply are kept as variables, and the common-mode bench checks that the
  bridge sits where its case put it, so that a failed alter cannot give a silent zero.
- **A time written twice.** At the lower charge tolerance the single-ended chain and late-vdda benches at
  fast_hot took steps under 1e-15 s, wrdata printed one time twice, and the settling extractor refused the
  file, so the locked wake-up and function rows had no value there (run S8). The reader now keeps the
  later of two rows at one time and still refuses a time that goes back.
- **The whole circuit's benches grew three to five times slower.** With the chopper and the park plate
  buffer extracted, run S8 took 945 s for the single-ended chain at slow_cold (156 s in S6), 27 minutes for
  the test-mode and power benches at one corner, and the differential chain ran past signoff's 30-minute
  time-out at every corner. The time-outs are raised to the measured times. Scratch runs of the chain deck
  at tt (2026-12-26, ngspice on the decks that `signoff sim` wrote) then located the time:
  - About 80 % of a run is spent loading devices, so a run's time follows the number of device instances
    times the Newton iterations. The extraction gives every finger a device of its own: 823 MOS against 224
    in the schematic (op-amp 237 from 11, level shifters 246, chopper 137 from 70, ref buffer 58 from 20).
    The extracted chain took 566 s and the schematic one 277 s, each with about 53,000 iterations.
  - The ref buffer is not the cause, against what an earlier scratch run suggested: the schematic chain with
    the buffer replaced by a resistor stopped with a timestep too small at 144.5 us, the second pwr edge,
    and was no faster per microsecond up to there (148 s to 144.5 us against 240 s for all 260 us).
    Holding the buffer's mirror and mid nodes down while it is off changed nothing (240 s).
  - In the quiet stretches of a wake-up the trapezoid clock, with four corners a period, took 40 steps a
    period, and a clock with one corner 25. The d_cosim benches now take a clock with a 5 ns rise and a
    linear fall: 417 s in place of 566 s (16,122 against 20,157 steps), with the same wake-up and gain.
  - A clock made in the digital domain (an XSPICE d_osc into the cosim) took half the steps, but
    every run stopped with a timestep too small half a nanosecond into the ramp of one of the sequencer's
    dac_bridge outputs, at the first pwr edge or a later edge; the stop moved with d_cosim's output delay,
    and a reduced deck of the shifters, the bias and the filter stopped at pwr_l itself. abstol 1e-11 with
    vntol 5e-5, gmin 1e-10, backward Euler, 5 ns ramps, resistors in place of the kit buffers, and the kit's
    lv or hv gate current switched off in a scratch copy of the models each still stopped, so the analog
    clock stays.
  - Without the tenth of the charge tolerance the schematic chain stopped at the second pwr edge, and with
    reltol 1e-3 at the first.
  - ngspice lowers the truncation tolerance trtol from 7 to 1 in any circuit with an XSPICE device, which
    the d_cosim benches are. Restoring 7 (`set xtrtol=7`) with the new clock took the extracted chain to
    304 s (11,027 steps) with the same figures, but the schematic chain stopped at the second pwr edge, so
    it was not taken.
  - The stops at the pwr edge follow the bias generator's start: with the generator held on, the deck with
    the digital clock ran through that edge, and stopped at a later one (trouble with node out).
- **Operating points lost in mismatch samples.** `signoff sim` of the gain bench at tt on the schematic
  lost the operating point in 4 of its 20 samples: gmin stepping, source stepping and the transient
  operating point all failed, every node read nan, and ngspice named vcm, the first node it checks. One of
  them converged with the gate-current switch of the kit's lv MOS (swigate) set to zero in a scratch copy
  of its parameters, or with the kit inverters at the level shifters' inputs made of hv MOS in a scratch
  copy of the cell netlist, but with those inverters the 20 samples still lost 6, so the inverters are not
  the whole cause; a copied model or cell is never used for a figure. Nodesets at mid-rail on the signal
  nodes moved the losses to 3 other samples, so none was added. The 60 extracted gain runs of runs S8 and
  S9 lost none, and signoff voids a run whose operating point fails. The differential loop bench loses
  most of its operating points the same way at the crossings sf_30_125_wcs and sf_30_125_bcs (schematic),
  and in run S9 the differential chain's first operating point at slow_cold, with every supply at 0 V,
  needed the transient fallback; a scratch copy of that deck found it directly with the filter or the
  second sample-and-hold left out. Open. The gain bench now finds four operating points a sample in place
  of six, since each ac analysis finds its own.
- **The model's pre-charge measure read past its transient.** The shortfall after PRECHARGE2 was measured
  at the stop time itself, which ngspice's find refuses as out of interval, so the model printed no figures
  in run S8. The settled value is now read 1 us before the stop.
