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

The figures of every specification row at every corner are in the results table of the README. They
come from the CI run named there, with kd_core simulated as extracted from its drawn layout and every
other block as its schematic. No figure comes from the model yet. The worst figures of that run are a
settling time of 34.9 ns (ss_hot), a unity-gain bandwidth of 61.0 MHz (ss_hot), a phase margin of
60.7 degrees (ff_hot), a DC gain of 69.5 dB (ss_hot), a wake-up of 73.9 ns (ff_hot), 0.108 uA in
power-down at 85 C (ff_hot) and 0.80 mA while active at tt.

The held sample carries the switch's own charge injection (about 5 mV at 0.10 V in the first
whole-circuit testbench at tt, schematic), which is common to every row and is not counted as driver
error.

During a large step the driver's input draws current through the column source, so the column line
is kicked past its new level before it settles. On the 0.10 to 0.40 V step VIN passes the source level
by up to 68 mV, and the sample follows it past its final value by up to 59 mV (ff_hot, settle bench,
kd_core extracted, same CI run). Both still settle within the settling row. If another load shares the
column line, you should allow for this kick.

## Crossings

The four sign-off corners leave out some combinations that the supply, temperature and passive ranges
allow. Each block's shortest testbenches (loop, boost_loop, settle, startup, idd and pd) were run once
at those crossings with kd_core extracted and the other blocks as schematics, by `make crossings`
(which runs `signoff sim crossings/kudzu_crossings.toml loop boost_loop settle startup idd pd --corner
CORNER` for each) on commit 529aa58. The full table, with both gain rows under mismatch, is
`doc/crossings.md`.

| crossing | settling | UGB | phase margin | DC gain | booster phase margin | PD current (85 C) | start-up |
|---|---|---|---|---|---|---|---|
| ff, 1.08 V, 85 C, bcs | 20.1 ns | 63.1 MHz | 62.7 deg | 69.3 dB | 49.7 deg | 0.098 uA | 0.28 mV |
| ss, 1.32 V, -40 C, wcs | 30.4 ns | 117.6 MHz | 60.5 deg | 84.3 dB | 49.1 deg | 0.010 uA | 0.09 mV |
| ff, 1.32 V, -40 C, bcs | 21.3 ns | 101.1 MHz | 64.7 deg | 83.9 dB | 45.5 deg | 0.108 uA | 0.17 mV |
| ss, 1.08 V, 85 C, bcs | 21.5 ns | 58.0 MHz | 65.4 deg | 68.7 dB | 51.1 deg | 0.008 uA | 0.10 mV |
| ss, 1.08 V, -40 C, bcs | 21.3 ns | 92.2 MHz | 67.3 deg | 79.7 dB | 49.4 deg | 0.008 uA | 0.01 mV |
| ff, 1.32 V, 85 C, wcs | 31.4 ns | 71.8 MHz | 56.3 deg | 71.3 dB | 49.3 deg | 0.108 uA | 0.61 mV |

Every row of the specification is met at every crossing. The least phase margin (56.3 degrees) is at
the fast corner with wcs passives, where the Miller capacitor and the nulling resistor are both at
their high end. The least gain under mismatch is 67.6 dB (ss, 1.08 V, 85 C with bcs passives, 30
samples). The headroom of stage 1 (the project's own 30 mV rows) is short at three crossings: 25.1 mV
at ff, 1.08 V, 85 C and 26.0 mV at ss, 1.08 V, 85 C with bcs passives at the bottom of the range, and
26.1 mV at ss, 1.08 V, -40 C with bcs passives at the top. The gain holds there, and these misses are
listed with the headroom rows.
