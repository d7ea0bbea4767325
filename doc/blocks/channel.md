# Package channel

The package channel stands for 20 mm of organic-package routing between the two dies. It is a bench part, not a block of the IP. `channel/channel3.sp` holds three coupled lines, a victim `v` between neighbours `a` and `b`, each a 50 Ω line of 6.7 ps/mm built as a 40-section RLGC ladder. The lane bench places it twice, once for the data lane and once, identical, for the forwarded clock.

The netlist is written by `channel/make_channel.cpp`. Never edit it by hand. Change the generator, then run `make channel-netlist` and commit both files. `make test-channel` fails when the committed netlist differs from the generator output.

## Ports

| Port | Meaning |
|---|---|
| a_near, a_far | neighbour a, driven end and far end |
| v_near, v_far | victim, driven end and far end |
| b_near, b_far | neighbour b, driven end and far end |
| gnd | return of every shunt element, tie it to 0 |

The channel contains no pad. The 120 fF of pad and ESD at each end belong to the pad block, which you must place at both ends of every line, neighbours included. No value scales with `res_scale`, `cap_scale` or `wire_scale`, so the channel is the same at every corner.

## Ladder

Each line is split into 40 sections of 0.5 mm. A section has a series branch and a shunt branch, and the shunt elements at the two ends of a line are halved, so every line has 41 main nodes.

The series branch is the external inductance, a skin-effect network and the DC resistance in series. The skin-effect network is three parallel R-L pairs in series, with corners at 0.3, 3 and 30 GHz. Their resistances come from a least-squares fit of (1 + j)·sqrt(f) over 0.1 to 32 GHz, and the fitted resistance stays within 7 % of sqrt(f) from 0.4 to 16 GHz. The shunt branch is a capacitor to ground plus three series R-C branches with corners at 0.5, 5 and 50 GHz, fitted to a constant loss tangent over 0.3 to 32 GHz, so conductance rises as f within 6 % from 0.4 to 32 GHz.

The external inductance and the bare capacitor are trimmed so that the total inductance and capacitance of a section are exactly 167.5 pH and 67 fF at 4 GHz (50 Ω and 6.7 ps/mm there). The skin coefficient is then found by bisection on the generator's own ABCD model of the victim, so that the loss is 5.0 dB at 4 GHz.

| Quantity, per 0.5 mm section | Value | How it was chosen |
|---|---|---|
| DC resistance | 0.175 Ω (7 Ω per line) | 0.35 Ω/mm, about an 8 µm by 6 µm copper trace |
| Skin coefficient | 1.294 Ω/mm at 1 GHz above DC | solved for 5.0 dB at 4 GHz |
| Skin R-L pairs | 0.597 Ω ∥ 317 pH, 0.829 Ω ∥ 44.0 pH, 5.86 Ω ∥ 31.1 pH | fit, corners 0.3, 3 and 30 GHz |
| External inductance | 119.3 pH | 167.5 pH less the internal inductance at 4 GHz |
| Loss tangent | 0.015 | assumed for an organic build-up dielectric |
| Dielectric R-C branches (victim) | 187 kΩ + 1.70 fF, 24.2 kΩ + 1.32 fF, 1.85 kΩ + 1.72 fF | fit, corners 0.5, 5 and 50 GHz |
| Bare capacitor to ground | 61.5 fF (victim), 62.8 fF (neighbours) | 67 fF less the mutual capacitance and the branch capacitance at 4 GHz |
| Mutual capacitance to each neighbour | 1.51 fF | kC = 0.0225 of 67 fF |
| Mutual inductance to each neighbour | K = 0.0351 on the external inductors | kL = 0.025 of 167.5 pH |

The coupling coefficients are chosen values, not a field-solver extraction. They stand for widely spaced lines under solder resist, where the capacitive coupling is close to the inductive one. Any real package routing must reach far-end crosstalk at least as low. The two neighbours are not coupled to each other, because that path reaches the victim only in second order. The skin-effect and dielectric networks are not coupled between lines, and the mutual capacitors are lossless.

## Size

| Item | Count per instance |
|---|---|
| Internal nodes | 966 (972 with the ports) |
| Resistors | 849 |
| Capacitors | 574 |
| Inductors | 480 |
| Coupling (K) elements | 80 |

A scratch deck with two instances, six 50 Ω sources with 20 ps edges and 50 Ω with 120 fF at every far end ran 40 ns at a 1 ps step in 84 s of CPU on this machine. You should budget about that much on top of the transistors in the lane deck.

## Results

These are the figures of `make test-channel`, which runs `channel/run_channel.sh` in `build/channel/run` and then `channel_check`. The transient runs at a 1 ps step, as in the lane bench.

| Figure | Measured | Limit |
|---|---|---|
| loss_4ghz_db, victim S21 between 50 Ω ports | 5.003 | 5.0 ± 0.2 |
| fext_a_pct, full-swing 20 ps step on a | 0.533 | under 1 |
| fext_b_pct, full-swing 20 ps step on b | 0.533 | under 1 |
| pulse_match_pct, transient against inverse FFT of S21 | 0.146 | under 2 |

The pulse is 1 V, 125 ps wide at 50 % with 20 ps edges, from 50 Ω into the victim with 50 Ω at the far end. `channel_check` takes the ladder's own AC response on a 62.5 MHz grid from 0 to 64 GHz, multiplies it by the exact spectrum of the trapezoid and transforms it back with a 2^15-point FFT. The crosstalk figure is the largest victim excursion at the far end, either sign, over the settled far-end step of the neighbour (0.327 V for a 0.7 V source).

The following were measured once in scratch runs and are not part of the test.

| Condition | Result |
|---|---|
| S21 at DC, 1, 2, 8 and 16 GHz | −0.59, −2.51, −3.35, −7.18, −11.51 dB |
| Far-end crosstalk transfer at 1, 4, 16 GHz | −50.3, −43.8, −38.4 dB |
| Phase delay at 1, 4, 16 GHz | 153, 136, 125 ps |
| Victim pulse peak, and its delay after the source pulse centre | 0.3648 V, 162 ps |
| Pulse cursors at 125 ps spacing, from one before the peak | 0.0020, 0.3648, 0.0368, 0.0123, 0.0089, 0.0074, 0.0061 V |
| Crosstalk, 20 ps step, with 120 fF at every port | 0.49 % |
| Crosstalk, 10 ps step | 0.60 % |
| Crosstalk, 240 random PAM4 symbols at 8 GBd on a, 20 ps edges | 0.71 % of the 0.327 V swing |

Note that the random PAM4 pattern gives more crosstalk than a single step, because the slow tail of one edge adds to the next.

## Facts for the other blocks

- The DC resistance of 7 Ω lowers the far-end levels. With a 50 Ω source and 50 Ω termination the far end sees 50/107 = 0.467 of the source voltage, not 0.5, so the top level at 0.70 V is 327 mV rather than 350 mV. Thresholds set from measured levels are not affected.
- The pulse response above is without pads. The lane and driver benches must add the pad block at both ends.
- Every line of both instances must be driven or terminated through 50 Ω at both ends, as in the check, because the crosstalk figures assume it.

## Plot

`make channel-plot` reruns the check and writes `doc/img/channel_loss.png` with `channel/plot_channel.py`. The script needs matplotlib, which was not installed on this machine and was installed from PyPI with pip. The plot is not part of `make test`, so CI does not need matplotlib.

## Design failures

The failures met in this block, with their causes and fixes, are in the design notes (doc/design_notes.md).
