# int1, the first integrator

int1 is the first chopped active-RC integrator of the fully differential third-order CIFF loop filter. Its input resistors RIN (20 kΩ per side) and feedback resistors RFB (160 kΩ per side) sit between choppers, the OTA is chopped at its input and output, and a CM regulator holds the virtual-ground common mode at 1.1 V through RCMout (25 kΩ per side). C1 (20 pF per side nominal) is trimmed with the shared 2-bit code. The block is not built yet. This page holds the rules that its design must follow, so that they are in place when the schematic is drawn.

## Ports

| Port | Direction | Description |
|---|---|---|
| avdd | supply | 1.8 V, 1.62 V to 1.98 V |
| avss | supply | 0 V |
| inp, inn | input | differential input, common mode 0.9 V in the benches; inp raises outp |
| fbp, fbn | input | feedback input through RFB, within avss to avdd |
| outp, outn | output | integrator output, common mode avdd/2 |
| vcmref | input | 1.1 V reference for the virtual-ground common mode |
| ibias | input | 10 µA bias current into the block |
| ck | input | 250 kHz clock, CMOS levels, any duty from 30 % to 70 % |
| trim0, trim1 | input | shared 2-bit trim code, CMOS levels |

## Clocking

The clock generator divides ck by two in a flip-flop that starts from a defined state, and the non-overlap generator makes the two chopper phases from the divided clock. Each phase then lasts one full ck period, so the chopped errors cancel whatever the duty of ck. Taking the phases straight from the high and low times of a 125 kHz clock would not do this, because at 49 % duty the chopped offset and CM-to-DM errors cancel only to 2 %, which breaks the offset and cmdm rows.

With ck held, the choppers stay in one phase, which the AC and noise benches use.

## Output chopper

CHB sits inside the OTA, between the outputs of the first stage and the nodes where the Miller capacitors connect. The Miller capacitors and the second stage then work in baseband. If CHB swapped the OTA outputs instead, the Miller capacitors would have to swap their charge at every chop edge, and the running DC gain would fall to about 2π·GBW/(4·f_chop), near 48 dB at a GBW of 20 MHz, however high the static gain is.

## Benches that guard these rules

| Bench | What it must do |
|---|---|
| chop | runs with an input ck duty well away from 50 % (for example 40 %), not only with an ideal 50 % clock |
| gain | measures the OTA gain with ck running and a differential input applied, as well as with the chopper held |

Both rules are open items in `signoff/pending` (`int1:case:chop_clock_duty` and `int1:case:chb_inside_ota`) until int1 and these benches are built.
