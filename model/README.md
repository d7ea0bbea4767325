# Link model

The model runs the 16 lanes of Gorva symbol by symbol around the Verilated training logic (`gorva_logic`). The logic drives the transmit nibbles and every analog code, and the model answers with the slicer decisions of each lane on that lane's own `rck0`. The analog side of a lane is built from tables of block runs made at one corner, so the model and the transistor lane describe the same corner.

## Analog lane

The slicer input is built from the rising and falling step responses of each driver input in `pulse.txt`, so a bit narrower than a UI and unequal rise and fall times both reach the eye. The input at a given time is the settled level of the last symbol whose edges have all passed the end of the table, plus the edges of every later symbol. A symbol adds, for each plane whose bit differs from the symbol before, that plane's rising response when the bit rises and its falling response when it falls. The edges set the shape only: each is divided by its value at the end of the table and multiplied by the change of level that it makes. The level table sets the size, so that a held level L reaches the level of `levels.txt` at the lane's level-trim code. The main slices carry (48 - w)/48 of the MSB and LSB steps for a post weight of w slices, and the w post slices drive the inverse of the previous symbol's bits with the post edges. Codes 0 to 8 move whole slices and codes 9 to 12 half slices, so code 12 is 10 slices. The two trim fields are taken as independent (the row of one field at the other's neutral code, less the neutral row). The excess of level 3 over the sum of the two planes changes when both bits become or stop being 1, and it takes the mean shape of the two planes' edges in that direction. Each lane's two neighbours carry their own seeded PRBS15, and every change of a neighbour's level adds the crosstalk rise or fall, scaled by the change over 3. The crosstalk of a settled neighbour is dropped, since it is under 0.1 mV.

The symbols before the first are level 0 with the post legs driving high, and a symbol that is not launched yet repeats the newest one.

Each slicer trips at its DAC threshold plus the systematic offset of `slicer.txt`, plus its random offset, plus (trim - 32) times the trim step at that threshold, so a higher code moves the trip point up. The systematic offset is the nominal slicer's trip point at code 32 less its threshold, and every lane carries it. The random offset is a fixed Gaussian draw per lane and slicer times the sigma of `slicer.txt` at the threshold, which is zero in the lane bench's tables. The trim step, the offset and the sigma are linear between the rows of `slicer.txt` and held at the end rows. A slicer with its calibration bit set sees its own threshold.

The even slicers sample at the forwarded clock's rising crossing plus the receive delay of the phase code plus the lane's skew. The crossing is found by folding a 1010 pattern onto one 250 ps period, each plane's one being its rise plus its fall one UI later. The odd slicers sample on the slicer clock's fall, one UI later plus the clock's duty error (`duty_error_s`, negative when the high time is short). The period jitter (`period_jitter_s`) moves each sample by half its value either way, as two equally likely Diracs. Random jitter adds a Gaussian to every sample, whose sigma is the random terms of `jitter.txt` in quadrature with the sum of the two supply terms. A phase code change moves every lane's clock by the nearest equivalent step modulo 250 ps, so a step from the last code to code 0 moves the clock by one step and not by a period.

The number of phase codes is the number of rows of `rx_delay.txt`. It must equal 2 to the power of the logic's `rx_phase` width (the `code` field of `phase_status`), or the model stops before it starts.

## Timing around the logic

| Signal | Model |
|---|---|
| `ck_2g` | 500 ps period, rising at every multiple of 500 ps |
| nibbles | read after each `ck_2g` rise, slot j launched 375 ps + j x 125 ps later |
| `rck0` | rises 125 ps after each second even sample, so it moves with the phase code and the skew |
| `rx_bits` | set at the fall of `rck0` for the next rise, holding the samples 625 to 250 ps before that rise |
| APB | driven between `word_clk` rises, PREADY taken just before the rise that ends the access |

## Tables

The tables are those of the block-run table format (pulse.txt, levels.txt, dac.txt, slicer.txt, rx_delay.txt and jitter.txt, one folder per corner), made by `benches/model_tables.sh` at one corner. A missing file, a missing column, a garbled number, an edge table shorter than 1 ns or with an edge that ends on the wrong side of zero, a level row missing a code, a DAC table with other than 512 codes, a delay table whose code count is not a power of two from 16, or a delay that falls with the code stops the model with the file and line.

### Edge responses

`pulse.txt` holds, every 1 ps for 1.5 ns, the rising and falling step responses at the slicer input of the MSB plane, the LSB plane, post slice 1 and neighbour a's full swing (columns `msb_rise`, `msb_fall`, `lsb_rise`, `lsb_fall`, `post_rise`, `post_fall`, `xtalk_rise` and `xtalk_fall`). Each edge is read less the level at its own start, and each is named by the direction of its driver input, so `post_rise` falls.

The edges come from the real mux4 on the lane's own clock tree. A launch run holds `clock_tree` and `tx_lane_merged` of the lane deck with its channel and far pad, driven from the same 2 GHz I and Q sources, and drives the 16 nibble pins through the logic's output stage as the lane bench does. Every plane is 0 in the first word, 1 in the second and 0 after it, so the four mux outputs each rise and fall once on slot 0, after the tree's phases have settled. Each input then has a run of its own, of the driver, channel and far pad alone, whose plane inputs replay the recorded mux outputs: 30 ps before to 130 ps after each crossing, resampled every 2 ps, with every plane kept at its own time against the MSB plane. The run rises, holds for 20 UI and falls, and each edge is read for the next 12 UI. The MSB step at tt is 2.3 % short of its final value 12 UI after its edge and 0.5 % short after 20 UI, so the fall starts from a settled level. The table tool prints, for every edge, its offset from its slot on the MSB run (the mux's own timing), its final value and how far it still moves in its last 100 ps.

| Run | Inputs switching | Driver |
|---|---|---|
| msb | MSB plane | post code 0 |
| lsb | LSB plane | post code 0 |
| both | MSB and LSB planes, for the superposition check | post code 0 |
| post | both post planes | post code 1 |
| xtalk | neighbour a's MSB and LSB planes, the victim at level 0 | post code 0 for both |

The superposition check compares the sum of the MSB and LSB edges with the run of both, over both edges, and prints the larger error (`superposition_error_mv`, `superposition_error_pct`).

The replay keeps the voltage that the mux drove into the same driver, but not the mux's output impedance, because the launch deck costs about 10.5 CPU seconds a nanosecond at tt against 1.8 for a replay, and each run spans 4.1 ns. The launch run and the replays together take 67 CPU seconds at tt, against 73 for the five runs of kit-buffer pulses that they replace. A fall run of its own, from an operating point with the planes high, would cost about as much again, because that operating point needs gmin stepping.

Every jitter figure is measured, and `jitter.txt` names its source beside it. The model refuses a jitter file that lacks a measured term, that carries `rj_s` or `dj_s` (the figures the first model typed in), or that names a term it does not know.

| Term | Meaning |
|---|---|
| `duty_error_s` | slicer clock high time less half its period, receive clock path at code 0 |
| `period_jitter_s` | largest less smallest slicer clock period over four periods, same run |
| `random_terms` | 1 when the random and supply terms below are given, 0 for a comparison with the noiseless transistor deck |
| `rx_random_jitter_included` | given with the random terms, 1 when `rj_rx_s` is given (the model bench's tables) and 0 when the receive path's random term is left out |
| `rj_tx_s`, `rj_rx_s` | per-stage noise over crossing slew of the transmit path to the mux pins and of the receive path from the pad to the slicer clock, each in quadrature |
| `supply_tx_s`, `supply_rx_s` | per-stage delay change with supply times `supply_rms_v`, added linearly |
| `supply_rms_v` | the stated supply noise, 2 mV rms |
| `skew_s_N` | lane N's skew on the clock lines, optional |

`benches/model_tables.sh DIR` makes the lane bench's tables, with the deterministic terms only and no random slicer offset. `benches/model_tables.sh --random DIR` is the model bench's set. It adds the transmit clock path's per-stage `.noise` run (the clock bench's decks and `clock_jitter_sum`), the runs of both clock paths 10 mV either side of the supply, and five seeded slicer runs with `delvtrand` drawn as 25 mV/sqrt(nfin) on every device, whose spread at code 32 gives the offset sigma.

Every slicer trip point is bisected on the second decision after a start from zero, with the clock at 250 ps periods, as in the slicer bench. The first decision starts with every node at zero and trips several millivolts away from the steady one, so it only sets up the second.

The receive path's random term is included (`rx_random_jitter_included = 1`, `rj_rx_s`). Every stage with an operating point at its crossing, the interpolator's comparator included, is held there by a noiseless source and run with `.noise` as on the transmit side, and its noise is the sum of its devices' own sources, because ngspice's per-device total for OSDI devices can read a thousand times that sum; each analysis must match its printed total within 5 %. The mixing stage (two inverters in series, a DC gain of about 200 at balance) and the slicer clock buffer's aligners have no usable small-signal figure, so each is run alone over 100 edges of its nominal input with a seeded current source across every device's channel, of density 4kT gamma g_m or 4kT g_ds at its bias along the edge, whichever is larger, and gamma and 4kT taken from the kit's own noise. Its figure is the spread of its output crossing less its input crossing. On a stage that has an operating point this method read 25 to 46 % below `.noise` at the crossing. The receive supply term comes from the transients (`model_tables supply`, the larger edge of each stage added linearly). The script stops on any transmit stage above 5 ps rms rather than pass such a figure to the model.

## Command line

```
build/bin/gorva_model --tables DIR [--lanes 16] [--symbols N] [--seed S]
                      [--eye-symbols N] [--bathtub FILE] [--write-codes FILE]
                      [--other-rx-delay FILE]
build/bin/gorva_model --tables DIR --level-loop
build/bin/gorva_model --tables DIR --eye-over SENT [--codes FILE] [--from S] [--to S]
                      [--neighbour-seed N --neighbour-seed N]
```

Before training, the model chooses the post tap by its own eye. It measures the smallest eye over 600 PRBS7 symbols with crosstalk at every code from 0 to 12, at neutral level trim, and writes the best code (the lower code on a tie) to every lane. It then starts a PAM4 training through the mode register and waits for it. With `--symbols N` it clears the error counters and runs N symbols a lane of PRBS7. Every sample is compared with the symbol whose isolated one peaks within half a UI of it, so the model counts its own symbol errors beside the logic's PRBS checkers.

`--other-rx-delay FILE` keeps the trained phase code and moves every lane's clock to the receive delay of another corner's `rx_delay.txt` (for example a code trained at ss_cold on the delay of ss_hot), which must have as many codes. It prints the shift, the margin left (`cross_corner_margin_ui`, half the eye width less the distance of the moved sample from the eye centre, less dj/2 and 7.03 rj) and the symbol errors over up to 200,000 symbols a lane on the moved clocks.

`--write-codes FILE` writes lane 0's trained codes in the format of the lane bench's codes file. `--level-loop` trains lane 0 alone, since the level loop is a step of the training, and prints the kept `level_trim`. `--eye-over SENT` measures the eye over the symbols of a lane bench `sent.txt`, with the bench's data neighbours (PRBS15 seeds 101 and 202) and the codes of `--codes` or of a training. Its default window starts an edge table's length and a cursor delay after the first symbol.

| Output | Meaning |
|---|---|
| `post_tap` | post-tap code chosen by the model's eye |
| `trained_lanes` | lanes that ended training with no calibration or level flag and with PRBS lock |
| `symbol_errors` | the model's own symbol errors over the long run, all lanes |
| `symbols` | symbols compared on the lane with the fewest |
| `prbs_bit_errors` | bit errors of the logic's checkers over the same run (each counter saturates at 65535) |
| `eyeK_height_mv`, `eyeK_width_ui` | eye K (0 lowest) over the first `--eye-symbols` symbols of the run, worst lane |
| `eye_height_mv`, `eye_width_ui` | the smallest of the three eyes |
| `horizontal_margin_ui` | estimate at 1e-12 from the eye width, with `rj_ps` and `dj_ps` |
| `rj_ps`, `dj_ps` | random jitter sigma and dual-Dirac spacing the model used (the period jitter plus the size of the duty error) |
| `duty_alternation_ps`, `period_jitter_ps` | the two deterministic terms of `jitter.txt` |
| `random_jitter_terms` | 1 when the tables carried the random terms |
| `model_symbols_per_second` | symbols of all lanes over the CPU time of the long run, one core |

The eye is measured by the lane bench's own code (tools/lane/eye.cpp, linked with its `main` renamed). The model writes the slicer input without clock jitter at the edge table's step, and the measurement sweeps the sampling delay over 1.5 UI either side of the peak of an isolated MSB one. The height of eye k at a delay is the lowest sample of the symbols above it less the highest sample of those below it. An eye's height is that of its best delay and its width is the span of delays with a positive height.

The horizontal margin is an estimate and is printed as one. It takes the smallest eye width W, the sampling clock's deterministic jitter DJ (dual Dirac, peak to peak) and random jitter RJ, and gives W - DJ - 2 x 7.03 x RJ, where 7.03 is the Gaussian tail at 1e-12. `--bathtub FILE` writes the bathtub from the same terms.

## Logic bench

`bash benches/logic.sh` builds `gorva_logic_bench`, runs its cases on the typical tables (tests/cases/model_typical, or the formula set tests/cases/model_test_tables until that folder exists), runs the logic's reset test and prints `failures`, `checks` and `reset_unknowns`. Every case that fails stays in the count. `--case NAME` runs one case.

| Case | Checks |
|---|---|
| normal | training ends with no time-out, 16 lanes trained, thresholds within 6 mV of the level midpoints, every slicer within a trim step of its threshold, true level ratio at least 0.95, no symbol error over 65,536 symbols a lane |
| post-tap writes | 13 and 15 read back and drive 12, 12 and 7 stay |
| phase retrain | with every lane sampling 39 ps late, a retrain with PRBS running ends, `word_clk` keeps running, the new code sits at the centre of its window and takes back the 39 ps within 0.15 UI (modulo a UI), no errors after it |
| offsets | a 3 sigma offset on slicer 2 (the sweeping slicer), the others 5.5 trim steps off, and 120 mV on slicer 5 of lane 5: only that slicer is flagged, the other 15 lanes train and pass the normal code checks |
| quantisation | every level midway between two DAC codes with a true ratio of 0.947 at every trim code: every lane is flagged |
| time-out | lane 9's `rck0` stopped and time-outs of 4096 words: the offset calibration's time-out fires and the training ends |
| modes | idle, PAM4, idle, NRZ, PAM4: idle sends level 0 with the post tap off and `word_clk` running, each training completes, NRZ sends only levels 0 and 3, no errors |
| wrap | interpolator steps finer near code 63 and the eye centre placed between codes 63 and 0: the kept window passes code 63 and the code sits at its centre |
