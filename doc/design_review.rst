Design review
=============

This table holds every finding against the design described in TERAC architecture, with the fix that was adopted and the test or run that covers it. The first eleven rows come from the review of that design before any design work. Rows 12 and 13 come from a second review of the design and the specification, which was done by reading only. Neither was simulated, because the clock generator and the OTA are not built yet. Row 14 was found while the strip array was built, row 15 when descriptions outside the library were taken through the sign-off, rows 16 and 17 while the OTA and its switches were sized, row 18 while the MiM unit arrays were built, rows 19 to 21 while the MOS primitives were built, and rows 22 to 27 while the array compiler was built: rows 22 to 26 carry the findings of the third review of the plan (Design review of the TERAC plan, third review and its second look, findings 14, 19, 20, 22 and 23), and row 27 was found in the compiler's own sign-off. Rows 28 and 29 come from a check of the compiled arrays after they landed: a second simulation of their coverage tables against `signoff extract`. Rows 30 to 33 carry the third review's findings on headroom, the CHB range and loop corners, and the bias current (findings 16, 17, 18 and 21), rows 34 and 35 were found while int1 was drawn at transistor level, row 36 when int1 ran at ss_cold with the library's extracted load pair and in mismatch samples, and row 37 from runs at a trim code held over temperature and at a high input common mode, which no bench of the project makes. No limit of the specification was changed for any row.

Where the covering test is not written yet, the row says so and names the step of the build order that brings it. The build order is: 1 foundation and the strip array, 2 sizing, 3 MiM arrays, 4 transistor pairs and the chopper quad, 5 the array compiler, 6 the int1 schematic and its benches, 7 the int1 layout and its faults, 8 characterisation, 9 hand-over views.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 1
     - ngspice gives the res_xhigh_po body no thermal noise, because the kit models it as a voltage-dependent resistor. A 20 kΩ strip shows 1.5 nV/√Hz where 18.2 nV/√Hz is expected, so noise_10k would pass falsely.
     - high
     - The noise bench adds, across every body, an ideal resistor of the body's value at the corner in parallel with a noiseless VCCS of −1/R.
     - ``benches/body_ngspice.inc`` and ``benches/body_card.inc``, generated from the kit's model file (row 26), restore the body noise with a resistor of the nominal body in series with the kit's device and a current-controlled source of minus that body. The test ``noise_floor`` runs ``benches/noise_floor.sp`` on the project's string cells with an ideal OTA: 36.1 nV/√Hz ±5 % at tt, about 42 at ss_hot, and the same bench without the include reads below 30 nV/√Hz and fails. ``body_includes`` holds one strip's noise to 4kT/R within 5 % in both views. The int1 noise bench comes with step 6 (the next issue).
   * - 2
     - With C1p from vgp to outn the integrator is non-inverting, so the straight bench loop is positive and latches, while the AC magnitudes look plausible.
     - high
     - The bench loop is closed crossed, from outp to fbn and from outn to fbp.
     - The trim bench of ``signoff/int1.toml`` prints ``dc_gain`` at every corner and view: +7.93 to +7.96 on the schematic (``signoff run signoff/int1.toml`` on adb6857), with every bench's loop closed crossed in ``benches/int1_load.inc``. ``tests/int1_benches.rs`` (``dc_gain_is_rfb_over_rin_less_the_loop_gain_by_hand``) holds it at tt to RFB/RIN less the loop gain by hand. The chop offset on the schematic comes with the chop bench (step 6, the next issue).
   * - 3
     - Driving both chopper phases from one net shorts every differential pair at once, so the offset reads a few tens of µV and the planted fault is not caught.
     - high
     - The planted patch ties the phases to static levels, pass asserted and swap deasserted, so no quad chops.
     - Not written yet. Step 7: the chop bench on the patched copy must print millivolt offsets in every sample.
   * - 4
     - Standard-threshold transmission gates barely conduct near mid-rail at ss_cold (15.9 kΩ for 50 µm/100 µm at 0.9 V), which breaks rc_trim, the DC gain and the phase margin.
     - high
     - Every chopper and trim switch is an nfet_01v8_lvt and pfet_01v8_lvt gate sized from its on-resistance at ss_cold at its own common mode.
     - ``terac size`` sizes every gate at ss_cold and runs ``benches/switch_ron.sp`` at ss_cold, sf_hot and tt against the sizing (Sizing of the int1 OTA and switches, Second simulations; test ``switch_bench_agrees_with_the_sizing``). ``terac loop`` measures the loops of int1 at every corner with each corner's switches (``miss:loop_phase_margin`` for the differential loop; row 34).
   * - 5
     - At ss_hot the resistors alone give 42.2 nV/√Hz against the 40 nV/√Hz row, and with the planned 4000 µm² input pair the total at tt is 40.7 nV/√Hz.
     - high
     - The limit stays. noise_10k stays open with this analysis, the input pair is sized from simulated 10 kHz noise (about 8000 µm² per device), and its input capacitance enters the stability and time-constant budgets.
     - ``terac size`` sizes the pair from the tabled 10 kHz noise and checks it with ``.noise`` of the sized OTA at tt (``benches/ota_sizing.sp``, within 10 %). Sizing of the int1 OTA and switches gives the budget at every corner and the analysis of ss_hot. The noise bench at every corner comes with steps 6 and 8.
   * - 6
     - The on-resistance mismatch of CHIN (R_A + R_C − R_B − R_D) is not chopped and sets the CM-to-DM gain. Gates of 218 Ω give about −54 dB at one sigma.
     - high
     - CHIN and CHFB are wide enough for 65 Ω or less and a mismatch sigma of 0.9 Ω or less, and their charge injection enters the offset budget.
     - ``terac size`` holds CHIN and CHFB to 0.9 Ω sigma and compares that sigma with 100 Monte Carlo samples of each gate at tt (Sizing of the int1 OTA and switches, Second simulations; test ``switch_sigma_agrees_with_monte_carlo_and_floor_with_the_hand_figure``). Step 6 runs the chop bench with 30 samples at tt, ss_hot and ff_cold.
   * - 7
     - The first trim levels were centred on the element spread only, so the margin at ss_hot was 1.6 % or less, and the array description could not have produced them.
     - medium
     - The description carries the R·C spread and the block's overhead, and the compiler derives the levels (row 22 superseded the levels 0.77 to 1.19).
     - ``tests/array_compiler.rs`` (``c1_trim_covers_the_union_with_its_printed_margin``). Steps 7 and 8 run rc_trim at ss_hot and ff_cold on the extracted netlist.
   * - 8
     - Opening the bit-0 segment of one side leaves levels that still cover every corner, so that planted fault would never be caught.
     - medium
     - The planted patch opens, on both sides, the segment that only code 3 switches in (row 23).
     - ``tests/array_compiler.rs`` (``c1_trim_without_its_code_three_segment_misses_at_the_ff_corners``: −17.2 % at ff_cold and −16.3 % at ff_hot as ngspice computes the body, −26.8 % at ff_hot with the card's coefficient). Step 7 brings the trim bench on the patched netlist.
   * - 9
     - In a cells configuration a cell counts as a row cell unless told otherwise, so abutment, routing and the LEF site check would fail on every primitive, and the logic check needs a binding row for a cell with no logic.
     - medium
     - ``row = false`` for every cell, LEF CLASS BLOCK, and the ``arrays`` bench with the locked ``ratio`` row as the bench of every cell.
     - ``signoff run signoff/library.toml`` in ``.ci/run``, which reports abutment and routed as not applicable and passes the logic check through the arrays bench.
   * - 10
     - A chop run with a 10 ns step limit takes about 56 s for 96 µs, which does not fit the CI budget for 80 runs.
     - low
     - The chop bench limits its step to 50 ns.
     - Not written yet. Step 6: one comparison of the chop figures at 50 ns and 10 ns at tt, within 10 % of the limit of each row.
   * - 11
     - A 100 mV common-mode tone lifts cmo to about 1.52 V at 1.62 V, leaving 0.10 V for the CM regulator's output device.
     - low
     - The tone is 50 mV peak, and the output device stays saturated up to 1.45 V at 1.62 V.
     - Not written yet. Step 6: the chop bench at ss_hot and ss_cold on the schematic.
   * - 12
     - The two chopper phases take their length from the high and low times of ck, and nothing controls its duty. At 49 % duty the chopped errors cancel only to 2 %, so about 4 mV sigma of unchopped offset leaves 80 µV sigma (240 µV at 3σ against 200 µV), and the CM-to-DM gain reaches about −51 dB. A bench with an ideal 50 % clock passes both rows.
     - high
     - ck comes in at 250 kHz and is divided by two from a defined start state ahead of the non-overlap generator, so both phases last one ck period whatever its duty. The chop bench runs with an input duty well away from 50 %.
     - Not built yet (pending row ``int1:case:chop_clock_duty``). Step 6 brings the clock generator and the chop bench with an off-centre duty.
   * - 13
     - With CHB at the outputs of a two-stage Miller OTA, the Miller capacitors must swap their charge at every chop edge. The running DC gain then falls to about 2π·GBW/(4·f_chop), near 251 (48 dB), whatever the static gain. The gain bench holds the chopper and the chop bench has no differential input, so no bench shows it.
     - high
     - CHB sits inside the OTA, between the first stage and the nodes where the Miller capacitors connect, so those nodes stay in baseband. The gain bench measures the OTA gain with ck running and a differential input applied.
     - Not built yet (pending row ``int1:case:chb_inside_ota``). Step 6 brings the OTA and the running gain bench.
   * - 14
     - In the first strip array each head reached its jumper through a li1 stub whose length grew with the track index, and the pin pads sat beyond the last track. With wiring resistance extracted, rfb against rin read −0.51 % at ff_cold, past the ±0.5 % ratio row.
     - medium
     - Every unit head carries the same li1, mcon and met1 stack, ports are labelled on that pad, and jumpers run on met2 tracks that widen with the strip. The library is signed off with ``parasitics = "rc"``. The worst ratio then read −0.098 % at ff_cold.
     - ``signoff run signoff/library.toml`` (``ratio`` row on the RC-extracted netlists at tt, ss_hot and ff_cold), and the arrays bench tests in ``tests/simulation.rs``.
   * - 15
     - A strip whose body is 0.5 µm long, the least length that ``terac build`` accepted, fails Magic's P+poly.1a ("uhrpoly resistor width < 0.35um") on every strip at every width. Magic counts 0.08 µm of poly at each end of the body as head, so it checks a body of L as L − 0.16 µm. The library passed only because none of its cells sat at the least length.
     - medium
     - The least body length is 0.51 µm (0.35 µm of P+poly.1a plus 0.08 µm at each end), and ``terac build`` refuses anything shorter with an error that names it. The library holds a cell at that length at the narrowest and the widest width, and ``make sweep`` takes the generator's other limits (a single unit, 256 units, 26 devices, 1000 µm units, the n-well ring at every width) through DRC, LVS, extraction and the LEF check. None of them failed.
     - ``tests/bad_input.rs`` (0.51 µm accepted, 0.505 µm and 0.5 µm refused at every width), ``signoff run signoff/library.toml`` with res_least_0p35 and res_least_5p73, and ``make sweep``, which is not part of ``.ci/run``.
   * - 16
     - The switch table puts CHB at a 0.9 V common mode, but the first-stage outputs sit one pfet_01v8 gate-source voltage below AVDD, and pfet_01v8 needs 1.1 V of it at ss_cold. CHB therefore works near 0.53 V at ss_cold and near 1.4 V at ff_hot, and the input pair keeps only about 60 mV of headroom at ss_cold.
     - medium
     - The second stage runs at a gm/ID of 17 to keep its gate-source voltage low, and CHB is sized at the first-stage output common mode at ss_cold, as ``terac size`` computes it, not at 0.9 V.
     - Sizing of the int1 OTA and switches, sections Headroom at ss_cold and Switches; the loop model evaluates CHB at each corner's own common mode.
   * - 17
     - CHVG and CHA sit at the OTA input, so their thermal noise reaches the block's input multiplied by the noise gain of 1.965. At the 100 Ω and 300 Ω of the switch table they add about 7.2 nV/√Hz at tt, which the noise budget left out. The input pair then needs about 14,000 µm² per device rather than 8,000 µm², with 63 pF to 68 pF of input capacitance, and the loop reaches 60° of phase margin only with 240 µA in the second stage.
     - medium
     - The noise left for the OTA is taken after the switches, the OTA loop scales the CHA and CHB targets down and raises the second-stage current until the phase margin holds at every corner, and the AVDD estimate grows to 545 µA, within the 600 µA row. No limit changes.
     - Sizing of the int1 OTA and switches, sections Noise at 10 kHz and OTA (the loop steps).
   * - 18
     - Magic keeps capm on a plane of its own and charges a MiM unit's met4 plate against its met3 plate straight through the capm, at 84.03 aF/µm². A 10 µm unit then carries 9.8 fF of parasitic capacitance between its own plates, on top of the kit's 206.0 fF, and the library cells read 4.96 % (cap_pair_2) and 5.03 % (cap_pair_16) above the kit's expression on the extracted netlists at tt. In silicon the capm top plate shields that overlap. Sized on the extracted value, C1 would get about 93 units where the kit's model asks for 97, about 4 % short.
     - medium
     - No change to the unit: the met4 plate over the capm is how the top plate is contacted, and every unit carries the same term, so no ratio moves. The figure is written down (library figures, section MiM arrays) with a study of one unit in three variants, and the array compiler and the int1 benches must state which value they size and judge C1 on.
     - ``tests/simulation.rs`` (``mim_values_equal_unit_count_times_the_hand_unit_value``: the arrays bench on the schematic equals the kit's expression) and ``signoff run signoff/library.toml`` (the extracted values). Row 24 removes most of the excess at its source.
   * - 19
     - The input pair has 722 fingers per device. Two fingers that share a drain must belong to one device, so with sources at both ends of every row each device is made of two-finger units, 361 of them, and no full grid of 722 such units has both devices' mean positions on its centre in x and y (every factorisation leaves an odd coordinate sum for one axis).
     - medium
     - The quad is interleaved finger by finger: each row is ABBA repeated, whose single end fingers put a drain at each end of the row, and the rows alternate ABBA and BAAB. Every row then holds both devices equally and is symmetric in itself, so the input pair is 19 rows of ABBA × 19 with each device's mean position on the centre. The end dummies sit on drains, 20 on a's and 18 on b's across the 19 rows.
     - ``tests/mos_cells.rs`` (the placement read from the layout is common-centroid, and a column moved is refused) and ``tests/mim_array.rs`` (the common-centroid test of every library array). ``terac check`` (``make check`` in ``.ci/run``) finds a finger whose gate is tied to the ring at each end of all 19 rows of ota_input_pair, and ``tests/layout_check.rs`` fails a row without its left or its right end dummy.
   * - 20
     - A quad of many rows inside one guard ring leaves the inner rows far from any tap: Magic's full rules reported LU.2 ("N-diff distance to P-tap must be < 15.0um") 1207 times on the input pair.
     - medium
     - A tap stripe runs between every two rows of a row set into the ring, with its implant and li1 merged with the ring's.
     - ``signoff run signoff/library.toml`` (DRC of ota_input_pair and quad_nfet_12) and ``make sweep`` (the least quad). ``terac check`` finds the 19 rows of ota_input_pair and the 2 rows of quad_nfet_12 inside one closed ring each, since the stripes carry no met1 and do not split the ring's space.
   * - 21
     - The extraction charges every diffusion contact (185 Ω for n, 585 Ω for p in Magic's tech file), which the schematic does not carry. At the densest contact pitch the contacts alone raise CHIN from 7.55 Ω to 8.13 Ω at tt (+7.7 %), and with its metal it reads 9.72 Ω, 29 % over the sizing's switch bench, where the project asks 10 %. At ss_cold, the corner that sized it, the extracted gate reads 60.96 Ω against 58.51 Ω (+4.2 %), inside its 65 Ω limit.
     - low
     - No fix within the layout: the contacts are as dense as the rules allow, and buses of 2, 4 and 8 µm read 10.64, 9.72 and 9.41 Ω. The gates are built with 4 µm buses and the case stands as a miss. The sizing's 10 % share of each limit for the wiring holds at ss_cold.
     - ``tests/mos_simulation.rs`` (the two benches agree on the schematic) and the pending row ``miss:chin_ron_extracted`` with the library figures, section MOS cells.
   * - 22
     - The kit's model card gives the res_xhigh_po body tc1 = −1.47e-3 − 5e-7·rs and tc2 = 2.7e-6 about 25 °C, but the body is a behavioural resistor, so ngspice applies neither. With the card's coefficient at each corner's own temperature R·C spans 0.649 (ff_hot) to 1.551 (ss_cold) instead of 0.742 to 1.306, and levels from the narrower spread (0.77 to 1.19) leave silicon about 20 % off at ss_cold while the sign-off passes.
     - high
     - Two views of every resistor figure: the compiler's spread is the union of the ngspice view and the card view at every corner's temperature, on the schematic and the extracted netlist. c1_trim's levels come out at 0.692, 0.865, 1.072 and 1.349 of 20 pF.
     - ``tests/body_includes.rs`` (R(85 °C)/R(27 °C) and R(−40 °C)/R(27 °C) of one strip against the card's expression within 0.5 % in the card view, within 0.1 % of 1 in the ngspice view, at three resistor corners); ``tests/array_compiler.rs`` (the coverage table holds both views at the seven corners, and the time constant of every code agrees with it within 2 % at ff_hot, tt and ss_cold in both views).
   * - 23
     - Two binary-weighted segments give levels whose first and last steps are equal, so four ±12 % windows reach at most 2.41 times; the union of both views is about 2.34 times with the overhead, which binary segments cover with 0.6 % of margin at best.
     - high
     - Three segments switched in by a thermometer decoding of the 2-bit code (up to 2.62 times). The compiler keeps two binary segments where they cover with the margin asked and refuses a spread that neither form covers, naming the spread asked, the reach of each form and the margin reached. The planted open segment becomes the one that only code 3 switches in.
     - ``tests/trim.rs`` (a spread just inside and just past 2.41 and 2.62 times, the margin asked moving the choice, the corners in either order, the join error against (s − 1)/(s + 1) by hand); ``tests/array_compiler.rs`` (``spread_past_reach.toml`` is refused with its figures).
   * - 24
     - The extracted netlists read every MiM unit about 5 % high, because Magic charges the met4 over the capm against the met3 below it. The trim bench runs both resistor views on the extracted netlist, so the excess takes ss_cold in the card view past code 0.
     - high
     - The top plate's met4 covers the capm only as a 0.405 µm strap over one column of via3 cuts, which takes cap_pair_2 from 4.96 % to 0.86 % over the schematic. The compiler predicts what remains from the drawn met4 over met3 and Magic's coefficients, and its levels cover the extracted points as well.
     - ``tests/mim_array.rs`` (the overlap figures of one unit against a hand figure); ``tests/array_compiler.rs`` (``the_extracted_c1_trim_and_rin_pair_agree_with_the_coverage_tables_extracted_column``: the sign-off's extraction of c1_trim and rin_pair against the coverage table's extracted column within 20 % of the excess at every code) and ``tests/array_excess.rs`` (cap_trim_medium and a 1 : 3 array the same way).
   * - 25
     - Asking every point to lie within the tolerance less the margin (±10 %) lets four windows cover only 2.23 times, so c1_trim would be refused; and the bandwidth overhead grows as C1 shrinks (4.1 % at code 0 at ss_cold against 2.9 % at 20 pF), which a single overhead figure misses.
     - medium
     - The margin is the distance of the worst error over the union from the tolerance: every point at the code that the search picks, and every join between neighbouring codes. ``terac size`` writes the overhead per corner against the level of C1 (``sizing/overhead.toml``), and the compiler takes it at each level.
     - ``tests/array_compiler.rs`` (``c1_trim_covers_the_union_with_its_printed_margin``: 0.57 points against 0.5 asked); ``tests/sizing.rs`` and ``tests/sizing_report.rs`` (the overhead file and its hand figure).
   * - 26
     - A plain deck's own copies of kit subcircuits are dropped by the sign-off, and two includes that both redefine the res_xhigh_po wrappers leave one ignored with only a warning, so the card view could print the ngspice view twice, or the noise bench could lose the body noise.
     - high
     - One include per view, generated from the kit's model file by ``terac includes``, defines the wrappers once; the project's ngspice runner lets each kit subcircuit be hidden once and fails on a second redefinition. The int1 trim and noise benches are command benches that include one view ahead of the sign-off's header (step 6).
     - ``tests/body_includes.rs`` (the committed includes equal what the kit generates, a model file without the body's tc1 fails naming the file, and a deck that loads both views fails on the ignored redefinition).
   * - 27
     - A segment that the code leaves out of a MiM array floats behind its open gate. The sign-off's operating point of the compiled arrays fell into gmin stepping at ff_cold, and the floating plate couples to its side through its wiring: a small array read up to 5.8 % off its unit ratio on the extracted netlist.
     - medium
     - A second gate holds every left-out segment's top plate at the ``hold`` port, which the block ties to a fixed level; the arrays bench measures side against side at each code.
     - ``signoff run signoff/library.toml`` (the arrays bench at tt, ss_hot and ff_cold on the extracted compiled arrays).
   * - 28
     - A resistor array's coverage table gave extracted rows equal to its schematic rows. The netlists that ``signoff extract`` writes read higher at tt: res_trim_small +1.65 % at code 0 and +1.33 % at code 3, res_trim_medium +1.23 % and +1.27 %, nearly all of it Magic's charge at the strips' heads. c1_trim's extracted rows also left out the wiring of its partner RIN (+0.31 %). A resistor array with a thinner margin than the description's would then be accepted while its extracted netlist lay outside the tolerance at a corner.
     - high
     - The compiler predicts each side's extracted resistance at each code from the drawn cell: heads as Magic's extraction of the library's strip pairs charges them at each width, met2 jumpers, taps, channel tracks and vias from the tech file's sheet and contact resistance, and each closed gate's diffusion contacts in series with its nfet and pfet. For an ``rc`` spread the partner's strings enter c1_trim's extracted rows as well. Every compiled array kept its levels and counts; c1_trim keeps 0.57 points of margin.
     - ``tests/array_excess.rs`` (``the_predicted_wiring_of_res_trim_small_and_medium_agrees_with_their_extraction``: within 20 % of the excess at every code, −10.3 % at worst; ``strip_heads_agree_with_a_fresh_extraction``: the head figures within 2 % of a fresh extraction); ``tests/array_compiler.rs`` (c1_trim with rin_pair, +4.5 % to +7.3 % of the excess); ``tests/array_codes.rs`` (every side of every trimmed resistor array at every code, corner and view against the coverage table on the schematic within 1 %, which a trim run backwards fails).
   * - 29
     - The MiM excess of every side was divided by the first side's unit count, so a side with more units had its excess multiplied: an array of ratio 1 : 3 predicted +1.83 % at every code where its extraction reads +0.84 % to +0.92 %.
     - medium
     - Each side's coupling is taken over that side's own units switched in, and the sides' figures are averaged.
     - ``tests/array_excess.rs`` (``each_side_of_a_one_to_three_mim_array_takes_its_own_excess``: the compiled 1 : 3 case against its extraction within 20 % of the excess, +1.4 % to +6.1 %; ``the_mim_excess_takes_each_sides_coupling_over_its_own_units``: equal and unequal sides in both orders by hand).
   * - 30
     - At ss_cold the first-stage outputs sat one pfet_01v8 second-stage source-gate voltage below 1.62 V, at 0.51 V to 0.53 V, so the weak-inversion input pair had about 100 mV of drain-source voltage with the virtual ground at 1.10 V and 50 mV at 1.16 V, which the vg_cm row allows. The sizing's margin of drain-source voltage less saturation voltage still passed it, while the OTA gain fell to 48 dB and its noise took the block to about 42 nV/√Hz at ss_cold (Design review of the TERAC plan, third review, finding 16).
     - high
     - The first-stage output is held at every corner at least 200 mV above the tail node with the virtual ground at 1.16 V. Every OTA device's headroom is judged by its gds/gm at its operating point, at most 0.02, read from drain sweeps that the device tables now carry (``sizing/gmid/drain_*.tsv``), with the tail and the input pair taken at 1.04, 1.10 and 1.16 V. The second stage became pfet_01v8_lvt, L = 2 µm, 66 fingers, which puts the first-stage output at 0.869 V at ss_cold.
     - ``tests/sizing_report.rs`` (``headroom_holds_in_ngspice_at_every_corner_and_virtual_ground``: the sized OTA in ngspice at all seven corners with the virtual ground at 1.04, 1.10 and 1.16 V, node voltages within 10 % of the sizing and every device's gds/gm at or below 0.02, 0.0111 at worst); ``tests/sizing.rs`` (the gds/gm and window verdicts just past their limits, the drain-table reader and its refusals). The open-loop gain at every corner is the sizing's model figure (82.2 dB least in Sizing of the int1 OTA and switches); the gain bench of int1 reads 65.8 dB to 71.5 dB in the closed loop on the schematic (int1's user guide, Figures on the schematic), and ``benches/int1_op.sh`` gives each device's gds/gm at every corner and virtual-ground level on the schematic (int1's user guide, Operating point); the noise bench comes with the next issue.
   * - 31
     - A low-threshold second stage at the sized W/L, the fix first suggested for row 30, puts the first-stage output at 1.83 V at ff_hot, which leaves the first-stage load 0.15 V against its 0.26 V saturation voltage and the first-stage gain at about 5; CHB as then sized reads 2.8 kΩ at 1.02 V (third review, finding 21).
     - high
     - The window's top is avdd less the load's saturation voltage and 100 mV. ``terac size`` searches the second stage over pfet_01v8 and pfet_01v8_lvt, every length of the tables and its fingers for a first-stage output at least 50 mV inside the window at every corner, and takes the one of most gain among those that reach the phase-margin target. No pfet_01v8 second stage holds the window. The output spans 0.869 V (ss_cold) to 1.599 V (ff_hot), 51 mV inside at ff_hot.
     - ``tests/sizing_report.rs`` (``headroom_holds_in_ngspice_at_every_corner_and_virtual_ground``, which also holds the sizing's output inside the window at every corner, and ``sizing_report_is_current``); CHB over the window as in row 32.
   * - 32
     - CHB was sized at the ss_cold first-stage output (0.525 V ± 0.1 V) while that output spans 0.51 V to 1.19 V over the corners, so CHB read 351 Ω at ss_hot. The loop model used 173 Ω at ff_hot, Cc at its typical value and one C1 for every corner, while at ff_hot the MiM is 13 % low and the trim search picks a higher code, which takes the margin to about 58° (third review, finding 17).
     - medium
     - CHB is sized over the first-stage output window at every corner to 270 Ω (268.8 Ω at ss_cold at worst). The loop model takes each corner's CHA and CHB at their operating levels, Cc at its MiM corner and C1 at every code that c1_trim, compiled by ``terac size`` with the committed overhead, picks at that corner in either resistor view and netlist: 67.7° least, at ff_cold. With Cc at its corner the overhead widened the spread past c1_trim's margin at a GBW of 20 MHz, so the GBW at tt is 24 MHz and every step of the loop sizing compiles c1_trim with its own overhead (0.57 points against 0.5 asked). Each drain capacitance now comes from the device tables instead of a quarter of the gate capacitance.
     - ``tests/sizing_report.rs`` (``switch_bench_agrees_with_the_sizing``: ``benches/switch_ron.sp`` at all seven corners over each switch's range, CHB over its window within 1 % of its 270 Ω target; ``loop_model_holds_its_margin_at_every_corner_and_searched_code``: at least 60° at every code picked at every corner, Cc at the corner's MiM setting; ``sizing_report_is_current``, which compiles c1_trim from the committed overhead); ``signoff run signoff/library.toml`` (chb and cha cells at the new sizes). ``terac loop`` breaks the differential loop at CHB's outputs and reads it below 60° at twelve of fourteen points (row 34).
   * - 33
     - The only bias circuit that the sizing wrote was a ten-finger copy of the tail carrying 200 µA, which, fed from the 10 µA input, takes the supply current to about 725 µA against the 600 µA row (Design review of the TERAC plan, third review, finding 18).
     - medium
     - The bias block mirrors ibias through small diodes only: the input diode (one 5 µm × 1 µm finger at 10 µA), a pfet diode at 10 µA, and a diode of one finger of the tail's own size at 20 µA for vbn, which the tail and the sinks mirror at the same current density. The 5 µA tails of the common-mode feedback and the CM regulator are half-width copies of the input diode. Every branch is in the current table of int1's user guide (about 440 µA by design with the second stage at 60 µA per side).
     - The supply bench of ``signoff/int1.toml`` (``supply.iavdd_ua`` at every corner on the schematic, against the 600 µA row); ``tests/int1_benches.rs`` holds the figure at tt to the current table within 10 %.
   * - 34
     - The sizing's half-circuit model of the integrator loop reads the phase margin of the differential loop about 20° above the loop bench on int1's schematic: 76.6° against 54.5° at tt and code 2, 68.3° against 46° at ff_hot and code 3. The two loop benches broken at CHB's outputs and at CHA's outputs agree within 0.1°, so the gap is in the model. More Cc closes the margin (26 µm units, about 22 pF: 60° at ff_hot and code 3) but lengthens the time constant by 1 % to 3 %, which takes ss_cold in the card view to +12.5 % and breaks rc_trim.
     - high
     - None yet. The design keeps the sized Cc, so that rc_trim holds, and the loop bench's misses stay listed (``miss:loop_phase_margin``) until the loop is re-balanced against the trim margin.
     - ``terac loop`` (Tian's method at every corner and view, at the searched code; ``tests/loop_gain.rs`` for the harness).
   * - 35
     - ngspice finds int1's operating point from a partial guess only now and then: gmin stepping and source stepping wander to node voltages where the kit's res_xhigh_po body reads a negative resistance, and settle on states with the virtual ground or the outputs outside the rails, no DC gain, and an error line that voids the sign-off's run. With KLU this happened at tt as well.
     - high
     - Every int1 bench that starts from an operating point takes it from the node values of ``benches/int1_nodeset.inc``, which ``benches/int1_nodeset.sh`` writes from int1's operating point at tt; the segment lines of C1 follow the bench's own code in the decoding of the compiled c1_trim, because segment controls left at zero close both trim gates of every segment and short the virtual ground to vcmref. No bench uses KLU. A transient from zero (ngspice's ``optran``) was tried in its place and left code 1 at tt in a state below ground after 60 µs.
     - ``signoff run signoff/int1.toml`` (every bench at every corner without an error line); ``tests/int1_netlist.rs`` (``bench_node_values_name_the_nets_of_the_current_int1``).
   * - 36
     - At ss_cold the common-mode feedback's sensing drain sat on a pfet_01v8 diode 1.25 V below avdd; extracted or in mismatch, int1 stuck at avdd.
     - high
     - Low-threshold pfet mirror, 200 kΩ degeneration, eightfold load-gate diode.
     - ``tests/int1_power_up.rs``; ``terac loop``.
   * - 37
     - A code picked at 27 °C fails rc_trim over −40 to 85 °C in the card view; 1.3 V inputs lift the virtual ground past 1.16 V at tt and ff_hot.
     - medium
     - Conditions of use in int1's user guide.
     - None.
