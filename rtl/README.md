# Gorva training logic

The logic drives the 16 transmit lanes, reads back their receive decisions and trains every lane from a shared sequencer. It runs on a 500 MHz word clock that it divides from `ck_2g`, and each lane's receive side runs on that lane's own `rck0`. The top module is `gorva_logic` in `gorva_logic.sv`, and its register block is generated from `gorva_regs.rdl` by PeakRDL-regblock with a flat APB3 port. Every file is synthesisable: there are no initial blocks and no delays, and every flip-flop has an asynchronous reset.

## Clocks and resets

| Clock | Frequency | Source | Logic on it |
|---|---|---|---|
| `ck_2g` | 2 GHz | input | divider, 16:4 stages, nibble outputs |
| `word_clk` | 500 MHz | bit 1 of the `ck_2g` divider, also an output | register block, sequencer, PRBS generators, status |
| `rck0[n]` | 2 GHz | input, one per lane | capture of `rx_bits`, 4:16 stage |
| receive word clock of lane n | 500 MHz | bit 1 of a divider on `rck0[n]` | PRBS checker, readings, error counter |

`rst_n` is asserted asynchronously everywhere. It is released through two flip-flops on `ck_2g`, then two on `word_clk`, and on each lane through two flip-flops on that lane's `rck0`. While `rst_n` is low the word clock stands still, and a lane whose `rck0` does not run stays in reset without holding up the others.

## Transmit

Each lane has a PRBS7 generator (x^7 + x^6 + 1) seeded with the lane number plus one. In PAM4 it produces 32 bits a word cycle, and symbol i of the word takes bit 2i as its Gray MSB and bit 2i+1 as its Gray LSB, symbol 0 first. The MSB plane carries the Gray MSB and the LSB plane the exclusive OR of the two Gray bits. In NRZ the generator produces 16 bits a word and each bit is sent as level 0 or level 3. During training the sequencer can replace the pattern with a constant level on every lane.

The word is loaded into the 16:4 stage on the `ck_2g` edge on which the divider reads 3, which is two edges after the word registers change. Nibble k of a word carries symbols 4k to 4k+3, bit j in mux slot j. The post nibbles are the same plane one slot later, `{cur[2:0], prev[3]}`. In idle the nibbles are all zero and `post_tap` is 0, and every clock keeps running.

`post_tap` comes from each lane's `tx.post_tap` field. A write above 12 is replaced by 12 in the register one word cycle later, and the output never exceeds 12.

## Receive

`rx_bits` is taken by a flip-flop on the rise of `rck0`, so all twelve decisions of a 4-symbol group change together. Four groups form a 16-symbol word, and each symbol's level is the number of thresholds below it. The word is handed to the receive word clock two `rck0` cycles before that clock rises.

Each lane's `rx_duty[3:0]` drives the duty trim of that lane's slicer clock buffer from its `rx_duty` register, which resets to 8 (no trim). Training does not set it yet.

The PRBS checker predicts each bit from the bits six and seven before it in the same stream. It therefore needs no alignment, and any rotation of the symbols within a word or across words checks clean. A single wrong bit is counted three times, once for itself and once for each later bit it predicts. An all-zero word is counted as a whole word of errors, because the generator's lock-up state would otherwise check clean. The checker locks after 32 clean words in a row and unlocks on any word with an error. The running error count saturates at 65535 and is cleared by `ctrl.clear_errors`.

## Clock-domain crossings

| Signal | From | To | Method |
|---|---|---|---|
| `meas_req`, `nrz`, error clear toggle | word clock | receive word clock | two flip-flops, instance `u_sync_to_rx` |
| reading done (`ack_rx`), status snapshot toggle | receive word clock | word clock | two flip-flops, instance `u_sync_to_word` |
| `hold_ones`, `hold_errors` | receive word clock | word clock | held still from the acknowledge until the next request |
| `snap_errors`, `snap_lock` | receive word clock | word clock | held still for 16 receive words after each toggle |
| `dwell`, `slicer` | word clock | receive word clock | held still while a reading runs |

Every crossing other than the synchronisers is a bus that is held still while it is read, so the flow can treat paths into `hold_*`, `snap_*` and out of the `dwell` and `slicer` registers as false paths between the clocks.

## Readings

Training measures everything with one kind of reading, taken on every lane at once. The sequencer waits `settle.cycles` word cycles after it changes an analog code, then raises a request, and each receive lane counts `dwell.words` receive words. It returns the number of ones of one selected slicer (8 decisions a word) and the PRBS errors over those words. A slicer reads high when its ones reach half of its decisions. The sequencer waits for every lane enabled in `lane_enable` to answer.

## Training

Training starts when `ctrl.mode` changes to PAM4 or NRZ, or on `ctrl.start`. It runs the steps below, each against its own time-out.

| Step | Work | Readings in PAM4 |
|---|---|---|
| 1 | Offset calibration of the six slicers, one after another, at the nominal thresholds | 48 |
| 2 | Levels read by slicer 2 on threshold 1, level trim searched | 1572 |
| 3 | Thresholds set midway between the measured levels | 0 |
| 4 | Offset calibration of the six slicers at their final thresholds | 48 |
| 5 | Receive phase sweep over every phase code, eye scan of each threshold at the phase found, offset calibration of the six slicers at the centred thresholds, and the phase sweep again | 496 |
| 6 | PRBS check at the trained phase | 1 |

**Offset calibration.** The slicer's `slicer_cal` is set so that its input sits at its own reference, and its trim is found by a 6-bit successive approximation. A bit is kept when the slicer still reads high, because a higher code moves the trip point up. The result r is the highest code that reads high, and the slicer is read again at r and r+1 to keep whichever is closer to half. A slicer that ends at code 63 with every decision high, or at code 0 with none, is flagged in its lane's `status.cal_fail` bit and training goes on.

**Level sweep.** The transmitter holds each level in turn on every lane. A level is read by a 9-bit successive approximation of threshold 1 for the highest code m at which slicer 2 reads high, and then by readings at m and m+1. The level is placed between m and m+1 where the count of ones crosses half, in sixteenths of a code. Each level is first read once with the trim slicer 2 already has, and slicer 2 is then calibrated with threshold 1 at that reading, because the weight of a trim step changes with the input level. The four trims found this way are used for every later reading of their level.

The two level-trim fields are searched one after the other. All 16 weight codes are tried with the pull field at 8, then all 16 pull codes with the best weight, and the code whose smallest spacing over its range is largest is kept. The weight field mainly moves the middle spacing against the outer ones and the pull field moves the bottom spacing against the top one, so one pass of each reaches the best code when the two act independently. The residual offsets are the same for every code, so they do not change which code is best.

The kept code's levels are then read again more finely than a trim step. Each level is read with slicer 2 at trim r and at trim r+1 of its calibration, and the two readings are interpolated to the point where the calibration's count of ones crosses half. Where the slicer's noise spans a trim step, this places the offset within a fraction of a step. A slicer without noise reads exactly high or low, and the result is the midpoint of the two readings, which leaves at most half a trim step. A lane fails, and its `status.level_fail` bit is set, unless 3 × (smallest spacing) ≥ 0.97 × (level 3 − level 0) over these levels. In NRZ only levels 0 and 3 are read, once each after their calibration, the level trim stays at 0x88, and no ratio is checked.

**Thresholds.** In PAM4 threshold k is set midway between levels k and k+1, rounded to a whole code. In NRZ all three thresholds are set midway between levels 0 and 3, so each symbol is decided by a majority of the three slicers. If step 2 timed out, the thresholds go back to midway between the nominal levels (`cal_level_low`, `cal_level_high`), where step 1 calibrated the slicers.

**Phase sweep.** Each phase code is read with PRBS running. A code passes when every enabled lane without a calibration or level flag reads no error. The sweep centres `rx_phase` in the longest circular run of passing codes, so a window that wraps past the last code is found whole. Because a shift of one UI swaps the even and odd slicers, every lane passes in two windows half the codes apart, and only the longer one is kept (the first one found from code 0 on a tie). If no code passes, the phase code returns to its value before the sweep and `status.phase_found` is cleared. `phase_ctrl.manual` overrides the trained code except during a sweep.

**Eye scan.** The levels were read while the transmitter held them, so with the post tap on they are the DC levels, which differ from the centres of the PRBS eyes by the sum of the cursors other than the main one (about 13 mV for the outer thresholds at post code 5). After the first phase sweep, each threshold in turn is therefore stepped over 64 codes 2 codes apart, from 64 codes below its value, with PRBS running at the phase found, and a code passes when its lane reads no error. Each lane's threshold is moved to the middle of its own longest run of passing codes, or left where it was when none passes. A slicer's offset moves with its threshold (from about 21 mV at the bottom threshold to 13 mV at the top one at tt), so the six slicers are calibrated once more at the centred thresholds, and the phase sweep then runs again. The scan is skipped in NRZ and when the first sweep found no window. A threshold caught in its scan by the step's time-out goes back to its value before the scan.

**PRBS check.** One reading at the trained phase is stored as each lane's `prbs.check`.

### Phase code and interpolator reset

`rx_phase[6:0]` selects one of the receive interpolator's 128 codes. Its width is `PHASE_BITS` in `gorva_pkg.sv`. `generate_regs.sh` reads the value from that line and passes it to the register map as the macro `PHASE_BITS`, so after you change it you must run `make logic-regs`. The sweep's bounds, its window arithmetic, the widths of the `phase_ctrl` and `phase_status` fields and the number of `phase_pass` registers (one for every 32 codes, from 0x060) follow from it.

`rx_phase` leaves a register on `word_clk`, one cycle after the sequencer or `phase_ctrl` changes the code. `rx_phase_rst` is raised on the same edge as every change of `rx_phase` and is held for 3 word cycles (6 ns), while the interpolator shorts its mixing nodes. It is also high while reset is asserted and for 3 word cycles after the word clock's reset is released, with `rx_phase` at code 0. A phase sweep therefore pulses it once for each code. `settle.cycles` must cover the pulse and the interpolator's recovery after it. Its reset value of 16 leaves 26 ns after the pulse.

### Phase retrain, idle and time-outs

`ctrl.phase_retrain` runs steps 5 (with its eye scan and the calibration after it) and 6 again while every clock keeps running and PRBS is sent. It is ignored while a training runs. A change of `ctrl.mode` to idle stops any training at once and holds the transmitter at level 0. A later change to PAM4 or NRZ trains again from step 1, and `status.completed` counts every training and retrain that ends.

Each step counts word cycles from its start. When the count reaches the step's `timeout_stepN` register, the step's bit in `timeout_flags` is set and the next step begins with whatever results exist. A lane that never answers a reading therefore holds up training only until the step's time-out.

### Duration

A reading costs about `settle.cycles` + `dwell.words` + 9 word cycles, and a PAM4 training makes 2165 readings. With `dwell.words` at 16 and `settle.cycles` at 4, a PAM4 training took 61,440 word cycles (123 µs) in the testbench (`make logic-train`), a phase retrain 14,336 and an NRZ training 8,448. The duration does not depend on the number of lanes. The default time-outs are sized for the default reading length of 64 words.

## Register map

The APB port runs on `word_clk`. Every register is 32 bits wide, and the unused bits read as zero. Fields marked W1P read as zero and act for one cycle when written with 1. Fields with no reset value are live status.

<!-- register map begin -->
### Common registers

| Address | Register | Field | Bits | Access | Reset | Meaning |
|---|---|---|---|---|---|---|
| 0x000 | ctrl | mode | 1:0 | RW | 0 | Operating mode: 0 idle (driver at level 0, post tap off), 1 PAM4, 2 NRZ fallback (levels 0 and 3). A change to 1 or 2 starts a full training. |
|  |  | start | 4 | W1P | 0 | Write 1 to start a full training in the current mode. |
|  |  | phase_retrain | 5 | W1P | 0 | Write 1 to sweep the receive phase again and check PRBS, with the link running. |
|  |  | clear_errors | 6 | W1P | 0 | Write 1 to clear every lane's running PRBS error counter. |
| 0x004 | status | busy | 0 | RO | - | Training or a phase retrain is running. |
|  |  | done | 1 | RO | - | The last training or retrain ran to its end (cleared when the next one starts). |
|  |  | step | 4:2 | RO | - | Step running: 0 none, 1 offset calibration, 2 level sweep, 3 thresholds, 4 final calibration, 5 phase sweep and eye scan, 6 PRBS check. |
|  |  | phase_found | 5 | RO | - | The last phase sweep found a passing window. |
|  |  | any_cal_fail | 6 | RO | - | Some enabled lane has a slicer calibration failure. |
|  |  | any_level_fail | 7 | RO | - | Some enabled lane missed the level mismatch ratio. |
|  |  | any_timeout | 8 | RO | - | Some step of the last training timed out. |
|  |  | completed | 31:16 | RO | - | Count of trainings and retrains that ran to their end, wrapping. |
| 0x008 | timeout_flags | step | 5:0 | RO | - | Bit n-1 is set when step n ran out of its time-out. Cleared when a training starts. |
| 0x00c | lane_enable | enable | 15:0 | RW | 0xffff | Lanes that training waits for and that the phase sweep requires to pass. |
| 0x010 | settle | cycles | 15:0 | RW | 16 | Word cycles waited after an analog code changes, before a reading starts. |
| 0x014 | dwell | words | 11:0 | RW | 64 | Receive words counted in one reading (8 decisions per slicer a word). Must be 1 or more. |
| 0x018 | phase_ctrl | manual | 0 | RW | 0 | 1 holds rx_phase at code instead of the trained code. |
|  |  | code | 14:8 | RW | 0 | Receive phase code used when manual is 1. |
| 0x01c | phase_status | code | 6:0 | RO | - | Receive phase code on rx_phase. |
|  |  | window_start | 14:8 | RO | - | First code of the passing window kept by the last sweep. |
|  |  | window_length | 23:16 | RO | - | Length of that window in codes (0 when none passed). |
| 0x028 | cal_level_low | level0 | 8:0 | RW | 0 | Nominal received levels as threshold codes. The first offset calibration runs at thresholds midway between them, and the thresholds return there when the level sweep times out. |
|  |  | level1 | 24:16 | RW | 117 |  |
| 0x02c | cal_level_high | level2 | 8:0 | RW | 233 | Nominal levels 2 and 3 |
|  |  | level3 | 24:16 | RW | 350 |  |
| 0x030 | lane_flags | cal_fail | 15:0 | RO | - | Bit n: lane n has a slicer calibration failure. |
|  |  | level_fail | 31:16 | RO | - | Bit n: lane n missed the level mismatch ratio. |
| 0x034 | prbs_lock | lock | 15:0 | RO | - | Bit n: lane n has checked 32 words in a row without error. |
| 0x040 | timeout_step1 | cycles | 31:0 | RW | 0x10000 | Offset calibration time-out |
| 0x044 | timeout_step2 | cycles | 31:0 | RW | 0x200000 | Level sweep time-out |
| 0x048 | timeout_step3 | cycles | 31:0 | RW | 256 | Threshold time-out |
| 0x04c | timeout_step4 | cycles | 31:0 | RW | 0x10000 | Final calibration time-out |
| 0x050 | timeout_step5 | cycles | 31:0 | RW | 0x20000 | Phase sweep time-out |
| 0x054 | timeout_step6 | cycles | 31:0 | RW | 0x10000 | PRBS check time-out |
| 0x060 | phase_pass[0] | pass | 31:0 | RO | - | Bit n of phase_pass[i] is set when every enabled, unflagged lane checked PRBS without error at code 32i + n. |
| 0x064 | phase_pass[1] | pass | 31:0 | RO | - | Bit n of phase_pass[i] is set when every enabled, unflagged lane checked PRBS without error at code 32i + n. |
| 0x068 | phase_pass[2] | pass | 31:0 | RO | - | Bit n of phase_pass[i] is set when every enabled, unflagged lane checked PRBS without error at code 32i + n. |
| 0x06c | phase_pass[3] | pass | 31:0 | RO | - | Bit n of phase_pass[i] is set when every enabled, unflagged lane checked PRBS without error at code 32i + n. |

### Lane registers

Lane n (0 to 15) has its registers at 0x100 + 0x40 * n. The addresses below are those of lane 0.

| Address | Register | Field | Bits | Access | Reset | Meaning |
|---|---|---|---|---|---|---|
| 0x100 | tx | post_tap | 3:0 | RW | 0 | Post tap code. A write above 12 reads back, and is driven, as 12. |
| 0x104 | status | cal_fail | 5:0 | RO | - | Bit s: slicer s ended calibration at the end of its trim with its output one-sided. |
|  |  | level_fail | 8 | RO | - | The kept level-trim code missed a measured ratio of level mismatch of 0.97. |
|  |  | prbs_lock | 9 | RO | - | PRBS checker lock. |
| 0x108 | level_trim | code | 7:0 | RO | - | Level-trim code on level_trim: [3:0] MSB against LSB weight, [7:4] pull-up against pull-down. |
| 0x10c | threshold | th0 | 8:0 | RO | - | Thresholds |
|  |  | th1 | 18:10 | RO | - |  |
|  |  | th2 | 28:20 | RO | - |  |
| 0x110 | trim_low | slicer0 | 5:0 | RO | - | Slicer trims 0 to 3 |
|  |  | slicer1 | 11:6 | RO | - |  |
|  |  | slicer2 | 17:12 | RO | - |  |
|  |  | slicer3 | 23:18 | RO | - |  |
| 0x114 | trim_high | slicer4 | 5:0 | RO | - | Slicer trims 4 and 5 |
|  |  | slicer5 | 11:6 | RO | - |  |
| 0x118 | level_low | level0 | 12:0 | RO | - | DAC codes in sixteenths of a code. |
|  |  | level1 | 28:16 | RO | - |  |
| 0x11c | level_high | level2 | 12:0 | RO | - | Measured levels 2 and 3 |
|  |  | level3 | 28:16 | RO | - |  |
| 0x120 | prbs | running | 15:0 | RO | - | Running count of bit errors, saturating, cleared by ctrl.clear_errors. |
|  |  | check | 31:16 | RO | - | Bit errors in the PRBS check that ended the last training, saturating. |
| 0x124 | rx_duty | code | 3:0 | RW | 8 | Duty trim of the lane's slicer clock buffer, driven on rx_duty. 8 is no trim. |
<!-- register map end -->

## Tests

| Test | Command | Result |
|---|---|---|
| Lint of the top, `verilator --lint-only -Wall` | `make logic-lint` | clean, with waivers for the generated block only |
| Generated files against `gorva_regs.rdl` | `make logic-regs-check` | match |
| Reset test of the Yosys netlist under Icarus, 16 lanes | `make logic-reset` | `reset_unknowns = 0` over 2619 output bits |
| Training against a behavioural lane, 4 lanes | `make logic-train` | 21 passed, 0 failed |

The reset test holds `rst_n` low for 20 ns, releases it and runs 400 ns with `rck0` running and every other input idle. It counts the output bits that are x or z during reset or at any `ck_2g` cycle after it, and prints when `rx_phase_rst` first falls. The netlist is synthesised with the hierarchy kept, because Icarus compiles a flat netlist of the whole top far more slowly, and the test takes about 4 minutes. The training testbench models each slicer's offset and level-dependent trim step, the level trims and a phase window per lane. It checks a PAM4 training with a slicer out of trim reach, a lane that needs level trim, a lane whose levels are compressed to 40 to 302 mV with 24 mV of offset on its sweeping slicer, and a window that wraps past code 127, then idle, NRZ, idle and PAM4 again, a phase retrain, the count of one flipped decision, the post-tap clamp and a step time-out. Its lane decides at random while `rx_phase_rst` is high, and the last check counts one 3-cycle pulse for every change of `rx_phase`. The first two tests are part of `make test`.

## Files

| File | Contents |
|---|---|
| `gorva_logic.sv` | top, clock divider, resets, lanes, register connections |
| `gorva_train.sv` | training sequencer |
| `gorva_tx_lane.sv`, `gorva_rx_lane.sv` | transmit and receive lane |
| `gorva_pkg.sv`, `gorva_sync.sv`, `gorva_reset_sync.sv` | shared functions and synchronisers |
| `gorva_regs.rdl` | register map source |
| `generated/` | register block, its package and the C header `gorva_regs.h`, written by `generate_regs.sh` |
| `sources.f` | source files in compilation order |
| `lint.vlt` | Verilator waivers, for the generated register block only |

`make logic-regs` regenerates the register block, the C header and the table above after a change of `gorva_regs.rdl`. The generator is installed by `scripts/install_deps.sh` into `build/peakrdl`, and the generated files are committed, so a build does not need it. `make logic-lint` lints the top with `verilator --lint-only -Wall`. `make logic-reset` synthesises the logic with Yosys and runs the reset test under Icarus, and `make logic-train` runs the training testbench under Verilator.
