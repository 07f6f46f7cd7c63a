# int1, the first integrator

int1 is the first chopped active-RC integrator of the fully differential third-order CIFF loop filter. Its input resistors RIN (20 kΩ per side) and feedback resistors RFB (160 kΩ per side) sit between choppers, the OTA is chopped at its input and inside, ahead of its Miller nodes, and a CM regulator holds the virtual-ground common mode at vcmref (1.1 V) through RCMout (25 kΩ per side). C1 (20 pF per side nominal) is trimmed with the shared 2-bit code. `terac build` writes the schematic as `build/spice/int1.spice` from the same generators that will draw its layout, and `views/int1.spice` is the committed copy. Every device in it is a kit device inside a cell of the primitive library, and no ideal element is used.

## Ports

| Port | Direction | Description |
|---|---|---|
| avdd | supply | 1.8 V, 1.62 V to 1.98 V |
| avss | supply | 0 V |
| inp, inn | input | differential input; inp raises outp. Condition of use: an input common mode of 0.9 V, which every row and bench assumes. With the inputs at 1.3 V the virtual ground sits above 1.16 V at tt and ff_hot, and vg_cm fails (CM regulator) |
| fbp, fbn | input | feedback input through RFB, within avss to avdd |
| outp, outn | output | integrator output, common mode avdd/2 |
| vcmref | input | 1.1 V reference for the virtual-ground common mode; it also holds the top plates of the C1 segments that are switched out |
| ibias | input | 10 µA bias current into the block |
| ck | input | 250 kHz clock, CMOS levels, any duty from 30 % to 70 % |
| trim0, trim1 | input | shared 2-bit trim code, CMOS levels, code = 2·trim1 + trim0. Pick the code at the operating temperature and supply (Figures on the schematic) |

The integrator is non-inverting: outp − outn = (inp − inn)/(s·RIN·C1). To close it around itself, as the benches do, connect outp to fbn and outn to fbp. This gives a lossy integrator with a DC gain of +RFB/RIN = +8 and a pole at 1/(2π·RFB·C1), about 50 kHz.

## Parts and nodes

| Part | Generator | Cells | Nodes |
|---|---|---|---|
| Input and feedback choppers CHIN, CHFB | library | chin, chfb | inp, inn to xinp, xinn; fbp, fbn to xfbp, xfbn |
| RIN, RCMout, RFB | library | res_int1_strings, one per side | xinp, xfbp, cmo to sp; xinn, xfbn, cmo to sn |
| RCMin | library | res_rcmin | sp, sn to cms |
| Virtual-ground chopper CHVG | library | chvg | sp, sn to vgp, vgn |
| C1 with its trim switches | array compiler | c1_trim | vgp to outn, vgn to outp, off segments to vcmref |
| OTA input chopper CHA | library | cha | vgp, vgn to ap, an |
| OTA | `ota` | ota_input_pair, ota_load_pair, ota_tail, chb, ota_second, ota_sink, ota_rz, ota_cc | ap, an in; d1p, d1n first stage; m1p, m1n Miller nodes; outp, outn |
| Common-mode feedback | `cmfb` | cmfb_res, res_rcmin, sense_pair, tail_5u, cmfb_pmirror, cmfb_pdiode, cmfb_ndiode, cmfb_nmirror, cmfb_load_diode | outp, outn in; vcmfb to the load gates |
| CM regulator | `cm_regulator` | cmreg_res, sense_pair, tail_5u, cmreg_load, cmreg_out, bias_n, cmreg_cm | cms, vcmref in; cmo out |
| Bias | `bias` | bias_n, bias_pdiode, bias_psource, bias_vbn_diode | ibias in; vbn to the OTA's tail and sinks |
| Clock generator | `clock_generator` | clk_* | ck in; four phase lines for each quad (chin_p1, chin_p1_b, chin_p2, chin_p2_b and so on) |
| Trim decoder | `trim_decoder` | dec_* | trim0, trim1 in; seg1 to seg3 and their complements |

The sizes of the OTA and of every switch are read from `sizing/sizes.toml`, which `terac size` writes (Sizing of the int1 OTA and switches). C1 is the compiled c1_trim cell, and its segment count and decoding come from the compiler's own result, so no level is typed twice. The trim decoder is thermometer-coded for C1: code 1 switches in the first segment, code 2 the first two and code 3 all three.

The benches probe vgp, vgn, d1p, d1n, m1p, m1n, cms and cmo, which are nets of int1's own subcircuit.

## OTA

The OTA is a two-stage Miller amplifier. The nfet_01v8 input pair (ota_input_pair, a cross-coupled quad) carries 100 µA per side from a 200 µA tail. Its pfet_01v8 loads take their gates from the common-mode feedback. CHB sits between the first-stage outputs (d1p, d1n) and the Miller nodes (m1p, m1n), so the Miller capacitors and the second stage work in baseband. The second stage is a pfet common-source stage on each side, loaded by an nfet sink that shares vbn with the tail. Each Miller branch runs from m1 through Rz (one 5.73 µm strip per side) to Cc (a common-centroid MiM array with both sides and its dummy ring), with the bottom plates on the outputs.

The common-mode feedback compares the mean of the outputs, taken through two 200 kΩ strips, with avdd/2 from a 500 kΩ divider. Its low-threshold sensing pair has two 5 µA tails joined by a 200 kΩ strip. The sensing side's current flows through a low-threshold pfet mirror of four 5 µm × 2 µm fingers, whose diode sits about 0.8 V below avdd at ss_cold, so the sensing device keeps about 0.5 V of drain-source voltage there. A low-threshold nfet mirror of 2 µm long fingers copies that current eight times into a diode of the load's own finger (17 fingers at 40 µA), whose gate is vcmfb. The load gates thus reach the levels that the corners need (vcmfb 0.28 V at ss_cold to 0.81 V at ff_hot at balance, operating-point table below), and at ss_cold the extracted load pair and mismatch move vcmfb by a few millivolts only (0.276 V to 0.290 V, power-up below). The degeneration holds the loop's crossover at 0.6 MHz to 1.1 MHz, below the pole at vcmfb, which the load gates' capacitance and the diode set. The degeneration also leaves an error in the output common mode: the sensing pair turns the few per cent by which the mirrors and the load-gate diode differ from the loads into −48 mV to +92 mV at balance over the corners (operating-point table below), and up to +205 mV in ten mismatch samples at ss_cold (power-up below).

## CM regulator

The CM regulator compares RCMin's midpoint (cms) with vcmref in a low-threshold pair with two 5 µA tails joined by a 200 kΩ strip, and drives RCMout from a pfet_01v8_lvt output device. A 10 µA sink on cmo keeps the output device conducting while the regulator sources current into the virtual ground, as it does with the inputs at 0.9 V; it is also the most current that the regulator can take out of the virtual ground, which bounds the input common mode (Ports). Cm (four MiM units of 17.2 µm) from the error amplifier's output to cmo splits the poles. The regulator sources about 11 µA into each side of the virtual ground, so cmo sits near 1.4 V, and the low-threshold output device stays saturated up to 1.45 V at 1.62 V.

## Bias

ibias flows into an nfet diode of one 5 µm × 1 µm finger. A mirror of it feeds a pfet diode, and two pfet fingers of that diode feed a second nfet diode of one finger of the tail's own size at 20 µA, which gives vbn. The tail (ten fingers) and the sinks (three fingers each) mirror vbn at the same current density, so no device carries the full tail current as a diode. The 5 µA tails of the two common-mode loops are half-width copies of the input diode, and the regulator's sink is a full copy.

## Current

| Branch | Current (µA) |
|---|---|
| bias: ibias input, its mirror into the pfet diode, vbn diode | 10 + 10 + 20 |
| OTA first stage (tail) | 200 |
| OTA second stage (two sinks) | 60 + 60 |
| common-mode feedback: two tails, pfet mirror, load-gate diode, reference divider | 10 + 5 + 40 + 2 |
| CM regulator: two tails, output device (11 µA per side delivered plus the 10 µA sink) | 10 + 32 |
| clock generator, mean with ck running at tt | 2 |
| Total | 461 |

The supply bench measures the mean AVDD current with ck running; the iavdd row holds it at 600 µA or less.

## Clocking

The clock generator buffers ck and divides it by two in a flip-flop of six NAND gates, which a power-on reset clears while avdd ramps. Two NOR gates with four slow inverters in each feedback path make the two non-overlapping phases, and a final inverter for each line of each quad drives that quad's gates, sized from its gate load. Each phase therefore lasts one whole ck period, whatever the duty of ck. Phases taken straight from the high and low times of a 125 kHz clock would cancel the chopped errors only to 2 % at 49 % duty, which breaks the offset and cmdm rows. The dead time lies between 4.7 ns (ff_cold) and 10.2 ns (ss_hot), and each phase lasts one ck period within 0.2 % at 30 % and 70 % duty (test `clock_generator`).

With ck held, the choppers stay in one phase, which the AC benches use. Which phase the DC solution finds depends on the corner, because the flip-flop holds either state; either phase is a valid configuration of the integrator.

## Operating point

The table gives the OTA's operating point with ck held and code 1, at every corner, with vcmref (and so the virtual ground) at 1.04, 1.10 and 1.16 V. It was made by `benches/int1_op.sh` on the netlist of commit 53dc976. Headroom is judged by each device's gds/gm at its operating point, which the sizing keeps at 0.02 or less; the load's margin is its source-drain voltage over its saturation voltage. CHB's on-resistance is the parallel nfet and pfet of its conducting gate at the first-stage output level, against its 300 Ω limit. The last three columns give the common-mode feedback's state: the outputs' common mode (avdd/2 is 0.81 V, 0.90 V and 0.99 V at 1.62 V, 1.8 V and 1.98 V), the load gates and the drain-source voltage of the sensing device on the output side.

| Corner | Virtual ground (V) | Input pair VDS (mV) | Input pair gds/gm | Load VSD over Vdsat | Load gds/gm | First-stage output (V) | CHB on-resistance (Ω) | Output common mode (V) | vcmfb (V) | CMFB sensing VDS (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.04 | 794 | 0.004 | 2.68 | 0.002 | 1.247 | 75 | 0.901 | 0.547 | 875 |
| tt | 1.10 | 747 | 0.004 | 2.68 | 0.002 | 1.247 | 75 | 0.906 | 0.546 | 871 |
| tt | 1.16 | 700 | 0.004 | 2.67 | 0.002 | 1.247 | 75 | 0.911 | 0.546 | 866 |
| ss_hot | 1.04 | 603 | 0.004 | 2.36 | 0.003 | 1.083 | 123 | 0.879 | 0.429 | 719 |
| ss_hot | 1.10 | 557 | 0.004 | 2.35 | 0.003 | 1.083 | 123 | 0.884 | 0.429 | 714 |
| ss_hot | 1.16 | 515 | 0.005 | 2.35 | 0.003 | 1.084 | 123 | 0.888 | 0.428 | 711 |
| ff_cold | 1.04 | 977 | 0.004 | 3.30 | 0.001 | 1.392 | 46 | 0.937 | 0.658 | 1012 |
| ff_cold | 1.10 | 929 | 0.004 | 3.29 | 0.001 | 1.393 | 46 | 0.942 | 0.657 | 1007 |
| ff_cold | 1.16 | 881 | 0.004 | 3.28 | 0.001 | 1.393 | 46 | 0.946 | 0.657 | 1003 |
| ss_cold | 1.04 | 489 | 0.005 | 4.25 | 0.001 | 0.876 | 270 | 0.890 | 0.282 | 577 |
| ss_cold | 1.10 | 441 | 0.005 | 4.24 | 0.001 | 0.876 | 270 | 0.896 | 0.281 | 572 |
| ss_cold | 1.16 | 394 | 0.005 | 4.23 | 0.001 | 0.876 | 270 | 0.902 | 0.280 | 566 |
| ff_hot | 1.04 | 1067 | 0.004 | 1.66 | 0.008 | 1.599 | 50 | 0.957 | 0.806 | 1127 |
| ff_hot | 1.10 | 1026 | 0.004 | 1.65 | 0.008 | 1.599 | 50 | 0.961 | 0.805 | 1124 |
| ff_hot | 1.16 | 984 | 0.004 | 1.65 | 0.008 | 1.599 | 50 | 0.964 | 0.805 | 1121 |
| sf_hot | 1.04 | 522 | 0.005 | 2.57 | 0.002 | 1.035 | 122 | 0.824 | 0.401 | 669 |
| sf_hot | 1.10 | 476 | 0.005 | 2.57 | 0.002 | 1.035 | 122 | 0.829 | 0.400 | 665 |
| sf_hot | 1.16 | 433 | 0.005 | 2.56 | 0.002 | 1.035 | 122 | 0.832 | 0.400 | 662 |
| fs_cold | 1.04 | 1063 | 0.004 | 3.00 | 0.002 | 1.445 | 43 | 0.997 | 0.686 | 1061 |
| fs_cold | 1.10 | 1015 | 0.004 | 2.99 | 0.002 | 1.446 | 43 | 1.003 | 0.685 | 1055 |
| fs_cold | 1.16 | 968 | 0.004 | 2.99 | 0.002 | 1.446 | 43 | 1.009 | 0.685 | 1050 |

At tt the input pair has 747 mV of drain-source voltage at a 1.10 V virtual ground, and at ss_cold, the corner of least headroom, 394 mV at 1.16 V with gds/gm at 0.005. The first-stage output spans 0.876 V (ss_cold) to 1.599 V (ff_hot), inside the window of the sizing. CHB is highest at ss_cold, 270 Ω. The load gates span 0.280 V (ss_cold) to 0.806 V (ff_hot), the sensing device keeps at least 566 mV (ss_cold), and the output common mode lies between 48 mV below avdd/2 (ff_cold) and 92 mV above it (ss_cold at 1.16 V).

## Power-up

Test `int1_power_up` powers int1 up from every node at 0 V, with every source ramped from 0 V over 10 µs and no node values (`benches/int1_power_up.sp`, ck held), at 1.62 V and −40 °C: with the library's extracted ota_load_pair at ss_cold and at tt and ff, and in the schematic at ss_cold, nominal and in ten mismatch samples. The closed-loop DC gain is the change of the differential output over a ±10 mV step of the input, so a sample's offset drops out; it must lie within 5 % of RFB/RIN = 8, and the sensing device of the common-mode feedback must keep at least 0.2 V of drain-source voltage. The nominal run's output common mode, vcmfb and sensing voltage must also agree with the operating-point table's row at ss_cold and 1.10 V within 5 mV, 3 mV and 10 mV; they read 0.8943 V, 0.2809 V and 0.5734 V against 0.896 V, 0.281 V and 0.572 V. The run on the netlist of 53dc976 gave:

| Case | DC gain | Output common mode (V) | From avdd/2 (mV) | vcmfb (V) | Sensing VDS (mV) |
|---|---|---|---|---|---|
| extracted load pair, ss_cold | 7.9036 | 0.945 | +135 | 0.276 | 529 |
| extracted load pair, tt at 1.62 V and -40 C | 7.9541 | 0.896 | +86 | 0.287 | 629 |
| extracted load pair, ff at 1.62 V and -40 C | 7.9578 | 0.862 | +51 | 0.298 | 717 |
| schematic, ss_cold | 7.9032 | 0.894 | +84 | 0.281 | 573 |
| schematic, ss_cold, mismatch seed 1 | 7.7947 | 0.919 | +113 | 0.279 | 554 |
| schematic, ss_cold, mismatch seed 2 | 7.9706 | 0.977 | +168 | 0.279 | 500 |
| schematic, ss_cold, mismatch seed 3 | 7.9122 | 0.929 | +119 | 0.279 | 543 |
| schematic, ss_cold, mismatch seed 4 | 7.7831 | 0.819 | +14 | 0.290 | 643 |
| schematic, ss_cold, mismatch seed 5 | 7.8709 | 0.903 | +95 | 0.279 | 565 |
| schematic, ss_cold, mismatch seed 6 | 7.9045 | 1.014 | +205 | 0.278 | 470 |
| schematic, ss_cold, mismatch seed 7 | 7.8857 | 0.799 | -2 | 0.286 | 658 |
| schematic, ss_cold, mismatch seed 8 | 7.9531 | 0.951 | +148 | 0.281 | 526 |
| schematic, ss_cold, mismatch seed 9 | 7.9236 | 0.891 | +83 | 0.287 | 581 |
| schematic, ss_cold, mismatch seed 10 | 7.8560 | 0.977 | +158 | 0.284 | 509 |

## Figures on the schematic

`signoff run signoff/int1.toml` on the tree of 53dc976 measured the rows below on the schematic at the seven corners, and ended in SIGNOFF OPEN, because the layout and the noise and chop benches do not exist yet. Each trim figure is the error at the code that the search picks, in the ngspice view and in the card view. The search picks the code at each corner at that corner's own temperature and supply, as TERAC architecture (Testbenches) asks of every bench, so the figures hold for a code picked where int1 works. A code picked at 27 °C and 1.8 V and kept from −40 °C to 85 °C falls outside ±12 % in the card view, because the card's temperature coefficient moves RIN by more than one step of the trim can absorb; the ngspice view gives the body no temperature coefficient and does not show this.

| Row | tt | ss_hot | ff_cold | ss_cold | ff_hot | sf_hot | fs_cold | Limit |
|---|---|---|---|---|---|---|---|---|
| rc_trim, ngspice view (%) | +10.52 | −6.17 | +3.07 | −6.28 | +3.66 | −10.25 | +9.93 | ±12 |
| rc_trim, card view (%) | +10.01 | +0.06 | −5.04 | +9.91 | −9.23 | −3.88 | +3.71 | ±12 |
| vg_cm (V) | 1.115 | 1.117 | 1.113 | 1.111 | 1.140 | 1.113 | 1.116 | 1.04 to 1.16 |
| iavdd (µA) | 450.7 | 441.2 | 460.2 | 424.0 | 477.3 | 443.8 | 456.1 | ≤ 600 |
| ota_gain (dB, stretch) | 70.1 | 68.9 | 71.2 | 71.3 | 66.3 | 68.6 | 71.4 | ≥ 80 |

The OTA gain in the closed loop reads 66.3 dB (ff_hot) to 71.4 dB, below the 80 dB stretch figure, while the sizing's model gives 82.2 dB at worst; the outputs carry the 40 kΩ load, RFB and the 200 kΩ sensing strips of the common-mode feedback.

`terac loop` on 53dc976 measured the phase margins at the code that the search picks at each corner and view. The common-mode loop holds 60.65° (ff_hot, card view) to 82.5°, with its crossover at 0.61 MHz to 1.08 MHz, and the CM regulator loop 60.8° (ff_cold) to 75.0°. The differential loop holds at ss_hot in the ngspice view and at ss_cold in both views (66.3°, 66.8° and 60.0°) and reads less than 60° at the other eleven points, down to 44.1° at ff_hot in the card view at code 3, where the larger C1 raises the loop's crossover to 3.9 MHz. This is a listed miss (`miss:loop_phase_margin` in `signoff/pending`): more Cc restores the margin but lengthens the time constant past the trim's reach at ss_cold in the card view.

## Design choices

| Choice | Reason |
|---|---|
| nfet_01v8 input pair at a 1.1 V virtual ground | a pfet_01v8 pair has no headroom at 1.62 V |
| CHB inside the OTA, ahead of the Miller nodes | chopping at the outputs would swap the Miller capacitors' charge at every edge and cap the running gain near 48 dB |
| degenerated sensing pairs in both common-mode loops | the load gates' 10 pF pole and the CM regulator's network poles sit near 1 MHz; the degeneration puts each loop's crossover below them |
| load-gate diode at eight times the sensing current | a stiffer vcmfb moves its pole up, which the loop needs with 200 kΩ of degeneration |
| low-threshold pfet mirror on the sensing side of the common-mode feedback, nfet mirror 2 µm long | a pfet_01v8 diode would sit 1.25 V below avdd at ss_cold and leave the sensing device no drain-source voltage; the long nfet mirror's output follows its diode at the low vcmfb of ss_cold, where a 1 µm long one gives less current than its diode and moves the output common mode further from avdd/2 |
| low-threshold devices where a node sits within 0.3 V of a rail at ss_cold | the vcmfb pull-down, the regulator's pair and loads and its output device |
| separate diodes at the mirrored current density | no device carries a full branch current as a diode |
| C1's off segments held at vcmref | the top plates then stay at the virtual ground's level when a segment is switched back in |

## Benches and their settings

Every int1 bench but the power-up deck (`benches/int1_power_up.sp`, which starts from 0 V and ramps its own sources) includes `benches/int1_load.inc`, which holds the supplies, the 10 µA bias source, the crossed loop, the loads and the node values of `benches/int1_nodeset.inc`. The circuit has more than one DC solution in ngspice's eyes: from a partial guess, gmin stepping and source stepping can settle on states with the virtual ground or the outputs outside the rails, where the kit's res_xhigh_po body reads a negative resistance. From the whole set of node values, which `benches/int1_nodeset.sh` writes from the operating point at tt, the operating point converges at every corner. The segment lines of C1 in that file follow the parameters bit0 and bit1 that every bench sets, so a bench must name its code through them. Run the script again whenever int1 changes; a test fails while the file names other nets than int1 holds. Do not use `.options klu` with int1, because it converged on such states at tt.
