# Kudzu-drive datasheet

Kudzu-drive buffers a column line onto the 2 pF sample of a column ADC. The column source (10 kOhm) feeds
VIN, the driver follows it in unity gain, and kd_seq closes the sampling switch while a track is requested.
Between rows the driver can be parked, and it is ready again within 200 ns of the park request falling.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | analog supply |
| DVDD | supply | equal to VDD | sequencer supply |
| VIN | input | 0.10 to 0.40 V | column line, through its 10 kOhm source |
| OUT | output | 0.10 to 0.40 V | driver output, to the sampling switch |
| IREF | input | 10 uA into the pin | reference current from the system's own supply, kept on while parked |
| CLK | input | 100 MHz | sequencer clock |
| RST_N | input | low resets | asynchronous reset, parks the driver and opens the switch at once |
| PD_REQ | input | high parks | park request, synchronised by two flops |
| TRK_REQ | input | synchronous to CLK | track request from the sensor's timing generator |
| TRK, TRK_N | output | DVDD | sampling switch gates |
| RDY | output | DVDD | status, high 18 clocks after the driver is released |

## Operation

While PD_REQ is low the driver is active and OUT follows VIN. TRK is TRK_REQ gated by the park state, and
TRK_N is its complement from a matched NAND gate, so the switch closes for exactly the requested track.
The sample is held when TRK_REQ falls.

A rise of PD_REQ parks the driver only once no track is requested and the conversion hold has passed:
TRK must have been low for 16 full clocks (160 ns at 100 MHz), and PD rises on the next clock edge. You
should make the ADC's conversion fit in that hold, because parking pulls OUT to VSS and the open switch
then leaks the held sample. Do not start a track on the clock edge at which PD rises, because TRK can
then pulse for a gate delay.

A fall of PD_REQ releases the driver two to three clocks later. The bias start-up runs on every release,
the sample is within 1 % of its final value within 200 ns of PD_REQ falling, and RDY rises 18 clocks
after release.

RST_N parks the driver and opens the switch at once. A reset during a track therefore spoils that row's
sample.

## Figures

The figures of every specification row, with their corner and view, are in the results table of the
README. They come from the schematic at the four corners of the sign-off. No figure comes from the model
or from an extracted layout yet, because neither exists. The held sample carries the switch's own charge
injection (about 5 mV at 0.10 V in the whole-circuit run at tt), which is common to every row and is not
counted as driver error.

During a large step the driver's input draws current through the column source, so the column line
is kicked past its new level before it settles. On the 0.10 to 0.40 V step VIN passes the source level
by up to 73 mV, and the sample follows it past its final value by up to 59 mV (ff_hot, settle bench,
schematic). Both still settle within the settling row. If another load shares the column line, you
should allow for this kick.

## Crossings

The four sign-off corners leave out some combinations that the supply, temperature and passive ranges
allow. Each block's shortest testbenches (loop, settle, startup, idd and pd) were run once at those
crossings on the schematic, before the core was drawn, with `make crossings` (which runs
`signoff sim crossings/kudzu_crossings.toml loop settle startup idd pd --corner CORNER` for each) on
commit 19ffc5d. The full table, with both gain rows under mismatch, is `doc/crossings.md`.

| crossing | settling | UGB | phase margin | DC gain | PD current (85 C) | start-up |
|---|---|---|---|---|---|---|
| ff, 1.08 V, 85 C, bcs | 17.4 ns | 60.3 MHz | 65.7 deg | 69.3 dB | 0.098 uA | 0.28 mV |
| ss, 1.32 V, -40 C, wcs | 30.4 ns | 106.8 MHz | 69.3 deg | 84.3 dB | 0.010 uA | 0.09 mV |
| ff, 1.32 V, -40 C, bcs | 21.0 ns | 92.7 MHz | 68.5 deg | 83.9 dB | 0.108 uA | 0.17 mV |
| ss, 1.08 V, 85 C, bcs | 17.1 ns | 55.9 MHz | 67.6 deg | 68.7 dB | 0.008 uA | 0.10 mV |
| ss, 1.08 V, -40 C, bcs | 17.9 ns | 85.9 MHz | 69.9 deg | 79.7 dB | 0.008 uA | 0.01 mV |
| ff, 1.32 V, 85 C, wcs | 30.2 ns | 67.2 MHz | 63.2 deg | 71.3 dB | 0.108 uA | 0.61 mV |

Every row of the specification is met at every crossing. The headroom of stage 1 (the project's own
30 mV rows) is short at three of them: 25.1 mV at ff, 1.08 V, 85 C and 26.0 mV at ss, 1.08 V, 85 C with
bcs passives at the bottom of the range, and 26.1 mV at ss, 1.08 V, -40 C with bcs passives at the top.
The gain holds there (68.7 dB or more), and these misses are listed with the headroom rows.

