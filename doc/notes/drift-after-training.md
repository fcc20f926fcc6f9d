# Drift after training

## 1. Design

The sampling clock of each bit passes through the strobe receiver, the
strobe tree and the bit's deskew line. All of it is CMOS delay that the
data path does not share, so the sampling instant moves against the data
when the supply or the temperature changes after training. The slice is
trained at one supply and temperature and then runs with its codes held.

The drift run (`benches/drift.py`, `make drift`) measures that movement in
the model and checks the tracking step of the logic against it. For each
process (ss, tt and ff, with the rscale and cscale of ss_cold, tt and
ff_cold) the blocks are characterised at the four extremes of supply
(0.665 V and 0.735 V) and temperature (-40 C and 125 C). The supply and
temperature are appended to the corner header, where ngspice and the
characterisation both take the last setting. The supply reaches the cells
only as the `vdd` parameter of the decks, so nothing else in the netlist
needs to change.

For every ordered pair of extremes of one process the run does the
following, with the logic in Icarus and the bit-by-bit model:

1. The RTL is trained on the model of the first condition (seed 1).
2. The running model is moved to the second condition in 20 equal steps
   of 16 word clocks while the codes are held, as a slow drift would.
3. The link is checked with the slice's PRBS checker (16,384 bits) and
   with 200 mission words a pin on `rx_data`.
4. The tracking step runs, and the link is checked again.

The model's timing margin at an estimated 1e-12 (1.0 mV rms slicer noise,
1.0 ps rms jitter between strobe and data, quiet neighbours) is taken for
all eight pins at the training condition, with the held codes and with the
tracked codes at the second condition. The PRBS and word checks run with
all eight pins switching.

The drift coefficients come from the model's characterised clock path of
the lane's bit (pin 3) at its trained code. This is the launch-to-clock
delay of the strobe path at deskew code 0, even and odd edges averaged,
plus the deskew line's delay from code 0 to the trained code. The
retraining point is the smallest change of supply or temperature, in a
direction that the operating range allows from the training condition,
that moves the clock path by the strobe shift at which the smallest
margin of the eight pins falls to the specification's 0.2 UI (found by
bisection to 0.25 ps on the training condition's model).

## 2. Results with the earlier tracking

Sections 2 to 5 are the record of the tracking step as it stood before
commit e36704e, when each bit was searched once and its centre was held
within a quarter of the eye about its trained code. Section 6 gives the
tracking in passes.

The figures in this section come from the model with the logic in
Icarus, on parameter files characterised from schematic transistors of the
cells in `spice/` at commit 62c9f2b, unless a table says transistors. The
runs were `python3 benches/drift.py characterise` for each of the twelve
conditions and `python3 benches/drift.py model --process P` for ss, tt and
ff, which together do what `make drift` does.

### 2.1 Drift of the clock path and the retraining point

The table below gives, for each training condition, the lane bit's trained
deskew code, the drift of its clock path, the strobe shift that the eight
pins tolerate before the smallest margin falls to 0.2 UI, and the change of
supply or temperature that moves the clock by that shift.

| Process | Trained at | Code | Supply at -40 C / 125 C (ps/10 mV) | Temperature at 0.665 V / 0.735 V (ps/10 C) | Strobe path alone at -40 C and 0.665 V (ps/10 mV, ps/10 C) | Tolerated shift (ps) | Retrain after (mV) | Retrain after (C) |
|---|---|---|---|---|---|---|---|---|
| ss | 0.665 V, -40 C | 47 | -5.20 / -4.97 | +2.50 / +2.60 | -3.07, +1.82 | -21.6 to +20.5 | +41.6 | +82.1 |
| ss | 0.665 V, 125 C | 28 | -4.35 / -4.23 | +2.23 / +2.28 | -3.07, +1.82 | -19.6 to +24.6 | +46.4 | -88.0 |
| ss | 0.735 V, -40 C | 63 | -5.94 / -5.66 | +2.75 / +2.87 | -3.07, +1.82 | -17.7 to +24.0 | -40.4 | +83.6 |
| ss | 0.735 V, 125 C | 42 | -4.96 / -4.79 | +2.44 / +2.51 | -3.07, +1.82 | -20.1 to +17.7 | -37.1 | -79.9 |
| tt | 0.665 V, -40 C | 80 | -5.38 / -4.88 | +2.37 / +2.58 | -2.80, +1.51 | -18.8 to +20.5 | +35.0 | +86.6 |
| tt | 0.665 V, 125 C | 58 | -4.60 / -4.12 | +2.09 / +2.29 | -2.80, +1.51 | -19.1 to +25.7 | +46.5 | -91.4 |
| tt | 0.735 V, -40 C | 104 | -6.24 / -5.68 | +2.68 / +2.92 | -2.80, +1.51 | -23.5 to +20.2 | -32.4 | +69.4 |
| tt | 0.735 V, 125 C | 76 | -5.22 / -4.69 | +2.31 / +2.53 | -2.80, +1.51 | -21.6 to +23.5 | -50.1 | -85.4 |
| ff | 0.665 V, -40 C | 132 | -5.17 / -5.04 | +2.35 / +2.41 | -2.03, +1.29 | -24.9 to +21.0 | +48.2 | +89.2 |
| ff | 0.665 V, 125 C | 105 | -4.51 / -4.38 | +2.11 / +2.17 | -2.03, +1.29 | -24.1 to +19.8 | +55.1 | -114.3 |
| ff | 0.735 V, -40 C | 164 | -5.92 / -5.71 | +2.62 / +2.71 | -2.03, +1.29 | -26.3 to +24.8 | -41.8 | +91.5 |
| ff | 0.735 V, 125 C | 128 | -5.07 / -4.95 | +2.32 / +2.37 | -2.03, +1.29 | -25.7 to +18.7 | -37.7 | -108.5 |

The clock path of the lane bit drifts by -4.1 to -6.2 ps per 10 mV and by
+2.1 to +2.9 ps per 10 C at its trained codes (28 to 164). The strobe path
at code 0 gives -2.0 to -3.1 ps per 10 mV and +1.3 to +1.8 ps per 10 C of
that, and the deskew line adds the rest in proportion to the code, so the
fast corners, which train at higher codes, drift as much as the slow ones.
With the codes held, the slice must be trained again (or tracked) after a
supply change of 32 to 55 mV or a temperature change of 69 to 114 C from
its training condition. The smallest of these are 32 mV and 69 C, both at
tt trained at 0.735 V and -40 C, and both lie well inside the operating
range of 70 mV and 165 C.

### 2.2 Held codes and tracking at the other extremes

The next table gives every pair of training and run condition. The clock
move is that of the lane bit's clock path at its trained code. The margins
are the smallest of the eight pins. The PRBS errors are those of the
slice's checker over 16,384 bits with the held codes. "done" means tracking
ended in DONE, and an error code means that it ended in FAIL with the codes
moved to the window's edge (0xd8) or returned (0xd7) as section 4 of the
logic's design note describes.

| Process | Trained at | Run at | Clock move (ps) | Margin trained / held / tracked (UI) | PRBS errors held | Tracking | Code moves (ps) |
|---|---|---|---|---|---|---|---|
| ss | 0.665 V, -40 C | 0.665 V, 125 C | +41.3 | 0.355 / 0.000 / 0.142 | 4686 | 0xd8 | -25.7 to -22.2 |
| ss | 0.665 V, -40 C | 0.735 V, -40 C | -36.4 | 0.355 / 0.090 / 0.274 | 93 | 0xd8 | +22.8 to +23.3 |
| ss | 0.665 V, -40 C | 0.735 V, 125 C | +6.5 | 0.355 / 0.213 / 0.314 | 0 | done | -15.4 to -10.9 |
| ss | 0.665 V, 125 C | 0.665 V, -40 C | -36.8 | 0.358 / 0.000 / 0.000 | 3423 | 0xd8 | +0.0 to +24.2 |
| ss | 0.665 V, 125 C | 0.735 V, -40 C | -67.3 | 0.358 / 0.000 / 0.000 | 3054 | 0xd8 | -26.1 to +0.0 |
| ss | 0.665 V, 125 C | 0.735 V, 125 C | -29.6 | 0.358 / 0.007 / 0.216 | 1984 | 0xd8 | +24.2 to +26.5 |
| ss | 0.735 V, -40 C | 0.665 V, -40 C | +41.6 | 0.343 / 0.091 / 0.284 | 2864 | 0xd8 | -27.0 to -24.4 |
| ss | 0.735 V, -40 C | 0.665 V, 125 C | +87.0 | 0.343 / 0.063 / 0.240 | 819 | 0xd8 | +22.4 to +26.7 |
| ss | 0.735 V, -40 C | 0.735 V, 125 C | +47.4 | 0.343 / 0.000 / 0.145 | 4770 | 0xd8 | -25.2 to -24.0 |
| ss | 0.735 V, 125 C | 0.665 V, -40 C | -6.7 | 0.331 / 0.275 / 0.355 | 51 | done | +7.1 to +13.4 |
| ss | 0.735 V, 125 C | 0.665 V, 125 C | +33.5 | 0.331 / 0.092 / 0.278 | 2261 | 0xd8 | -27.2 to -21.8 |
| ss | 0.735 V, 125 C | 0.735 V, -40 C | -41.4 | 0.331 / 0.008 / 0.194 | 2520 | 0xd8 | +22.8 to +23.3 |
| tt | 0.665 V, -40 C | 0.665 V, 125 C | +39.1 | 0.353 / 0.004 / 0.235 | 3633 | 0xd8 | -28.5 to -25.6 |
| tt | 0.665 V, -40 C | 0.735 V, -40 C | -37.6 | 0.353 / 0.064 / 0.269 | 249 | 0xd8 | +23.8 to +25.4 |
| tt | 0.665 V, -40 C | 0.735 V, 125 C | +5.0 | 0.353 / 0.324 / 0.350 | 0 | done | -12.9 to -5.8 |
| tt | 0.665 V, 125 C | 0.665 V, -40 C | -34.5 | 0.354 / 0.049 / 0.257 | 493 | 0xd8 | +24.2 to +27.5 |
| tt | 0.665 V, 125 C | 0.735 V, -40 C | -66.7 | 0.354 / 0.000 / 0.000 | 5641 | 0xd7 | +0.0 to +0.0 |
| tt | 0.665 V, 125 C | 0.735 V, 125 C | -28.8 | 0.354 / 0.115 / 0.312 | 60 | 0xd8 | +23.5 to +26.8 |
| tt | 0.735 V, -40 C | 0.665 V, -40 C | +43.7 | 0.364 / 0.022 / 0.261 | 4420 | 0xd8 | -28.0 to -27.4 |
| tt | 0.735 V, -40 C | 0.665 V, 125 C | +87.9 | 0.364 / 0.056 / 0.272 | 582 | 0xd8 | +26.5 to +27.1 |
| tt | 0.735 V, -40 C | 0.735 V, 125 C | +48.1 | 0.364 / 0.000 / 0.152 | 5105 | 0xd8 | -27.5 to -27.1 |
| tt | 0.735 V, 125 C | 0.665 V, -40 C | -5.3 | 0.375 / 0.305 / 0.355 | 0 | done | +5.8 to +9.0 |
| tt | 0.735 V, 125 C | 0.665 V, 125 C | +32.8 | 0.375 / 0.092 / 0.321 | 1504 | 0xd8 | -26.9 to -23.8 |
| tt | 0.735 V, 125 C | 0.735 V, -40 C | -41.8 | 0.375 / 0.020 / 0.227 | 1861 | 0xd8 | +25.8 to +25.8 |
| ff | 0.665 V, -40 C | 0.665 V, 125 C | +38.9 | 0.376 / 0.005 / 0.214 | 3945 | 0xd8 | -27.3 to -25.2 |
| ff | 0.665 V, -40 C | 0.735 V, -40 C | -36.2 | 0.376 / 0.115 / 0.314 | 0 | 0xd8 | +24.6 to +26.0 |
| ff | 0.665 V, -40 C | 0.735 V, 125 C | +3.6 | 0.376 / 0.290 / 0.341 | 0 | done | -7.5 to -5.0 |
| ff | 0.665 V, 125 C | 0.665 V, -40 C | -34.8 | 0.352 / 0.122 / 0.335 | 3 | 0xd8 | +25.6 to +27.2 |
| ff | 0.665 V, 125 C | 0.735 V, -40 C | -66.4 | 0.352 / 0.000 / 0.000 | 5461 | 0xd7 | +0.0 to +0.0 |
| ff | 0.665 V, 125 C | 0.735 V, 125 C | -30.6 | 0.352 / 0.163 / 0.371 | 0 | 0xd8 | +25.2 to +26.5 |
| ff | 0.735 V, -40 C | 0.665 V, -40 C | +41.5 | 0.406 / 0.079 / 0.298 | 3969 | 0xd8 | -28.1 to -27.0 |
| ff | 0.735 V, -40 C | 0.665 V, 125 C | +84.6 | 0.406 / 0.050 / 0.262 | 597 | 0xd8 | +25.9 to +27.5 |
| ff | 0.735 V, -40 C | 0.735 V, 125 C | +44.7 | 0.406 / 0.000 / 0.245 | 4727 | 0xd8 | -27.2 to -26.9 |
| ff | 0.735 V, 125 C | 0.665 V, -40 C | -3.6 | 0.344 / 0.367 / 0.358 | 0 | done | +3.5 to +6.4 |
| ff | 0.735 V, 125 C | 0.665 V, 125 C | +34.7 | 0.344 / 0.095 / 0.292 | 2869 | 0xd8 | -28.7 to -26.7 |
| ff | 0.735 V, 125 C | 0.735 V, -40 C | -39.1 | 0.344 / 0.096 / 0.301 | 62 | 0xd8 | +25.8 to +26.1 |

A change of supply and temperature together in the same sense moves the
clock by only 3.6 to 6.7 ps, and every margin stays above 0.2 UI. One of
these six pairs (ss, 0.735 V and 125 C to 0.665 V and -40 C) still counted
51 PRBS errors with all eight pins switching, which the margin with quiet
neighbours does not show. A whole step of supply or of
temperature moves the clock by 29 to 48 ps, and both in opposite senses by
66 to 88 ps. With the codes held, those 30 pairs fall below 0.2 UI, and 29
of them show PRBS errors (up to 5,641 in 16,384 bits) or wrong words.
Tracking ended in DONE in the 6 pairs of small moves and raised the
smallest margin to 0.31 to 0.36 UI, with no PRBS error in 16,384 bits and
no wrong word in 200 words a pin. In the other 30 pairs the centre lay
beyond the window, and tracking ended in FAIL with the codes moved by 23.3
to 28.7 ps to the window's edge (0xd8), or left where they were when no
clean lock was found (0xd7). At the window's edge the smallest margin was
0.14 to 0.37 UI, except in the four pairs whose clock moved by 37 to 67 ps
earlier after training at 0.665 V and 125 C, where it stayed at 0. The
slips, the FIFO offsets and the word-clock latency were unchanged by
tracking in all 36 pairs, and no code moved by more than 28.7 ps.

### 2.3 Transistor lane at the worst case

The lane of `benches/lane.py` was run with pin 3's codes at the run
condition, as `python3 benches/drift.py lane` does, on schematic
transistors. The worst pair of the model is ss trained at 0.665 V and
125 C and run at 0.735 V and -40 C, whose clock moved 67.3 ps. Tracking
ended there with 0xd8 and left pin 3 at its held code 28, so its tracked
lane is the held one. The supply step at the ss_cold corner,
trained at 0.665 V and -40 C and run at 0.735 V, was run before and after
tracking, because tracking moved pin 3 there by 12 codes to the edge of its
window. The table gives the figures, each from one run of 140 bits
compared, which proves no low error rate.

| Run | Condition, trained at | Pin 3 code | Bit errors / bits compared | Eye over 0.5 UI (mV) | Eye centre after the sampling instant, transistors / model (ps) | CPU min |
|---|---|---|---|---|---|---|
| Worst pair, held codes | ss, 0.735 V, -40 C, trained at 0.665 V, 125 C | 28 | 1 / 140 | -303.5 | 72.8 / 68.8 | 11.6 |
| Supply step, held codes | ss, 0.735 V, -40 C, trained at 0.665 V, -40 C | 47 | 0 / 140 | -127.0 | 40.5 / 34.7 | 9.9 |
| Supply step, tracked codes | the same | 59 | 0 / 140 | 95.0 | 16.1 / 11.7 | 10.4 |

A negative eye over 0.5 UI means that the window of 0.5 UI about the
sampling instant reaches across the data crossing.

The transistor eye centre moved as the model's did. At the worst pair it
lies 72.8 ps after the sampling instant, against 68.8 ps in the model, and
at the supply step 40.5 ps against 34.7 ps.

## 3. Cost and sign-off with the earlier tracking

The characterisation of one condition took 2.40 to 4.39 CPU minutes
(37.9 for the twelve), on a machine shared with other jobs at a load of 3
to 9. The logic runs of one process, twelve trainings with their drift and
tracking and the margins, took 7.3 (ss), 8.5 (tt) and 10.6 (ff) CPU
minutes. `make drift` runs all of it in one process, about 64 CPU minutes.
Each transistor lane of section 2.3 took 9.9 to 11.6 CPU minutes.

A characterisation of the timing parameters alone was considered. The
strobe, CTLE and deskew runs are driven through the driver at its
calibrated codes and the channel built on it, and the model needs the
driver, Vref and CTLE tables at the held codes, so only the zq steps could
be left out. They were 74 of 176 CPU s at ff_cold in the run that the
note on the model's characterisation records, but leaving them out would
take a second path through the characterisation, so every condition is
characterised whole.

The whole run does not fit in the sign-off's time at every corner. The
command `python3 benches/drift.py bench` is the part that does. It trains
at the corner's own supply and temperature and checks the other three
extremes of its process, so it characterises four conditions, and prints
the figures below.

| Figure | Meaning |
|---|---|
| characterisation_cpu_minutes | CPU time of the four characterisations |
| supply_ps_per_10mv, temperature_ps_per_10c | clock-path drift of the lane bit at its trained code, the larger in magnitude |
| retrain_supply_mv, retrain_temperature_c | smallest change after which the smallest margin with held codes falls to 0.2 UI |
| margin_held_ui, margin_tracked_ui | smallest timing margin of the eight pins at the other extremes, held and tracked codes |
| held_prbs_errors, tracked_prbs_errors, tracked_prbs_bits, tracked_words_wrong | checks with all pins switching, summed over the extremes |
| tracking_failures | extremes at which tracking ended in FAIL |
| latency_changes | extremes at which tracking changed a slip, a FIFO offset or the latency |
| code_move_ps | largest code move of tracking, in ps at the run condition |
| bench_cpu_minutes | CPU time of the whole bench |

Under `signoff sim` at ss_cold, in a scratch configuration that held the
project's configuration with this bench added, it took 15.8 CPU minutes
(13.5 of them in the four characterisations) and 16 minutes of wall time.
It printed the same figures for ss trained at 0.665 V and -40 C as the
model run of section 2 (supply -5.20 ps per 10 mV, temperature +2.60 ps per
10 C, retraining after +41.6 mV or +82.1 C, smallest margin 0 held and
0.142 tracked, tracking ended in FAIL at 2 of the 3 extremes, no change of
latency). At ff_hot it took 20.2 CPU minutes (17.2 in the
characterisations) and 20 minutes of wall time, and again printed the
model run's figures for ff trained at 0.735 V and 125 C. The two corners
together add 36 CPU minutes to a whole sign-off run.

## 4. Attempts at the tracked margin with the earlier tracking

### 4.1 What a whole step needs

The row drift_tracked_margin asks for a smallest timing margin of 0.2 UI
after tracking at ss_cold and ff_hot. In the CI run of d6eb052 the drift
bench read 0.174 UI at ss_cold and 0.245 UI at ff_hot, with a tracking
window of a quarter of the eye.

At ss trained at 0.665 V and -40 C, the temperature step to 125 C moves
the lane bit's clock path 41.3 ps later and the eye centre 46.2 ps (0.37 UI)
earlier against the sampling instant. The supply step to 0.735 V moves the
eye centre 34.2 ps (0.27 UI) the other way. A run of these three pairs with
the search's edge codes printed, on the parameter files of that CI run,
showed what limits tracking. At the temperature step the PRBS eye that each
search found (quiet neighbours, 16-word dwells) was 38 to 43 codes wide, or
0.81 to 0.91 UI at 2.65 ps a code. Its centre lay 16 to 19 codes (42 to
50 ps) from the held code, while the window allowed 9 or 10 codes, so
tracking ended with 0xd8 and left the sampling instant about 20 ps from the
centre.

Tracking without retraining can move a bit at most half the eye that its
search finds, because the search must lock its checker clean at the held
code, and so the held code must still lie in that eye. At the temperature
step the held codes lay only 2 to 4 codes inside the late edge. The
temperature step at ss therefore needs a window of about 0.4 UI at the new
condition, and about 0.45 UI is the most that any window can use. A change
of supply and temperature in opposite senses moves the clock by 66 to 88 ps
(0.53 to 0.70 UI, section 2.2), which takes the held code out of its eye,
so it needs retraining whatever the window.

### 4.2 Attempts

Three changes of the tracking step were tried. Each was run once with the
drift bench at ss_cold (`signoff sim signoff/lane.toml drift --corner
ss_cold -j 1`) on a copy of the working tree at commit 795784b with the
change applied. The figures come from the model with the logic in Icarus,
on parameter files characterised in each run from schematic transistors.
The three runs gave the same drift
coefficients and held margins as the CI run of d6eb052. Each attempt was
also run with the logic bench (`PYTHONPATH=. python3
benches/logic/bench.py`, 23 cases) with its bound on code moves set to the
attempt's window.

The table gives the smallest margin of the eight pins at each run
condition, the code moves of the temperature step and the cost of each run.
The four characterisations took 12.7 to 16.4 CPU minutes of each run, on a
machine shared with other jobs.

| Attempt | Window | Margin tracked at 0.665 V 125 C / 0.735 V -40 C / 0.735 V 125 C (UI) | Tracking at 0.665 V 125 C | Code moves at 0.665 V 125 C (ps) | latency_changes | Logic bench failures | Drift bench CPU min |
|---|---|---|---|---|---|---|---|
| none (CI run of d6eb052) | quarter of the eye | 0.174 / 0.231 / 0.325 | 0xd8 | -22.7 to -25.7 | 0 | 0 | 13.7 |
| 1 | three eighths of the eye | 0.266 / 0.327 / 0.325 | 0xd8 | -34.7 to -39.5 | 0 | 0 | 18.8 |
| 2 | half the eye | 0.301 / 0.327 / 0.325 | done | -39.3 to -47.6 | 0 | 1 | 14.8 |
| 3 | quarter of the eye a pass, up to three passes | 0.301 / 0.343 / 0.325 | done | -39.3 to -47.6 | 0 | 1 | 15.7 |

Every attempt reaches 0.2 UI at ss_cold, and in every one the word
alignment, the FIFO offsets and the latency were unchanged at all three
extremes. No PRBS error was counted after tracking (32,768 bits in attempt
1, 49,152 in attempts 2 and 3) and no mission word was wrong.

1. The window of `deskew_search`, both its bound in the 1100 eye's trained
   codes and its bound in the PRBS eye just found, was made three eighths
   of the eye in place of a quarter (parameter TRACK_EIGHTHS of 3).
   FINE_AGAIN keeps its quarter, and TRACK_CHECK is unchanged. The margin
   rose to 0.266 UI. At the temperature step the window allowed 14 to 16
   codes against the 16 to 19 needed (from the same pairs run with the
   search's codes printed). Tracking therefore still ended with 0xd8, which
   asks for retraining, and left the sampling instant up to 11 ps from the
   centre. The logic bench, with its bound on code moves raised from a
   quarter to three eighths of a UI, passed every case (428 CPU s).
   drift_beyond_window still ended with 0xd8 (code moves 35.6 to 44.2 ps),
   and drift_next_eye with 0xd6. The same change, run on the ff_hot
   parameter files of the CI run of d6eb052 (model with logic), gave
   0.355 UI against 0.245 UI, with latency_changes 0. With the change,
   Yosys synthesises `dq_slice` to 19,080 generic cells against 18,259.
2. The window was made half the eye (TRACK_EIGHTHS of 4). Tracking ended in
   DONE at all three extremes, and the margin rose to 0.301 UI. The logic
   bench failed drift_beyond_window (380 CPU s), whose 45 ps shift now lay
   inside the window, so tracking ended in DONE with code moves of 43.2 to
   49.1 ps instead of 0xd8. A window of half the eye no longer bounds
   anything, because a held code that still locks lies at most half the
   eye from the centre. No shift can then give a clean lock with the centre
   beyond the window, and only the clean lock and TRACK_CHECK guard the
   move.
3. Tracking was repeated until no code stopped at its window's edge. Each
   pass searches both groups of pins with a window of a quarter of the eye
   about the code that the pass starts from, and TRACK runs up to three
   passes before TRACK_CHECK. The window about the trained code was
   dropped, because a second pass could not move further inside it. Two
   passes re-centred the temperature and supply steps, and the margin rose
   to 0.301 UI, but tracking took 1,077 to 1,105 word clocks against 564
   to 582 in one pass. The logic bench failed drift_beyond_window (446 CPU s)
   as in attempt 2. Without the window about the trained code, repeated
   tracking commands are also bounded only by the eye that holds the code.

### 4.3 Outcome

Attempt 1 meets the row at ss_cold in the model with logic (0.266 UI) and
keeps the window a bound, and the logic bench passes with it. It is not in
the RTL of the slice, so the CI run of d6eb052 still stands for the row, and
at ff_hot the change was run only on that run's parameter files. It does
not remove retraining. At a whole temperature step at ss it still ends
with 0xd8, and a change of supply and temperature in opposite senses still
needs retraining.

## 5. Problems met with the earlier tracking

Two faults of the run itself were met and mended before the runs above.
The faults of the tracking step that the first runs showed are in
`doc/notes/logic-tracking-window.md`.

1. The first drift from ss at 0.665 V and -40 C to 0.665 V and 125 C
   stopped at the first step, because the channel's pulse responses are
   trimmed where they fall below their floor and held 7,979 points at one
   condition and 7,720 at the other. The blend now continues the shorter
   response with zeros, which is what the trimming removed.
2. In the first ss run the FIFO offset read one word different after
   tracking in three pairs whose clock had moved by 30 to 67 ps, although
   tracking had sent no FIFO command. The offsets had been sampled 1 ps
   after the `clk` edge, and the FIFO step leaves each write about one word
   clock before its read, so the writes lay next to the sample and a few
   tens of ps moved them across it. The pointers are now read half a word
   clock after the edge, and no pair of the runs above shows a change.

## 6. Tracking in passes

### 6.1 Tracking step

Tracking now runs in passes. Each pass sweeps every bit's code over a
quarter of the trained eye on both sides of each edge and moves the code
to the new centre. The trained eye is the narrowest of the byte. Passes
repeat until no edge lies at the end of its window, up to eight. Where an
edge has left the line, the centre is taken from the other edge and the
trained eye width. The aligned-word check runs after the passes, whether
they ended clean or not. The register TRACK_PASSES (0x20) holds the passes
of the last tracking. Tracking asks for retraining with the error codes
below.

| Error code | Cause |
|---|---|
| 0xd4 | a pass found no eye (no clean lock, both edges lost, or eight passes without settling) |
| 0xd6 | the aligned-word check failed, reported ahead of any other cause |
| 0xd7 | a centre would leave the line |

No window about the trained code remains, so a code can move by more than
a quarter UI over several passes and is bounded only by the eye in which
its checker locks.

### 6.2 Runs

The figures of this section come from the model with the logic in Icarus,
on parameter files characterised in each run from schematic transistors of
the cells in `spice/`. Three runs were made, one at a time, each held to
two cores of the shared machine with `taskset`, so the four conditions that
a run characterises side by side shared those two cores.

1. `signoff sim signoff/lane.toml drift --corner ss_cold` on commit
   73d46b8.
2. `signoff sim signoff/lane.toml drift --corner ff_hot` on commit 73d46b8.
3. `make drift` on commit 9eaa8c8, which is 73d46b8 with the fix of
   section 6.6.

The two sign-off runs gave the same codes, word clocks and margins for
their six pairs as `make drift` gave for the same pairs.

### 6.3 Sign-off bench

The table gives the figures that the drift bench printed in runs 1 and 2.
Both rows are met, drift_tracked_margin (at least 0.2 UI) and
drift_latency (0).

| Figure | ss_cold | ff_hot |
|---|---|---|
| supply_ps_per_10mv | -5.203 | -5.095 |
| temperature_ps_per_10c | 2.601 | 2.38 |
| retrain_supply_mv | 34.69 | -41.91 |
| retrain_temperature_c | 94.54 | -101.4 |
| margin_held_ui | 0 | 0.01863 |
| margin_tracked_ui | 0.3247 | 0.3567 |
| held_prbs_errors | 4,350 | 3,315 |
| tracked_prbs_errors / tracked_prbs_bits | 0 / 49,152 | 0 / 49,152 |
| tracked_words_wrong | 0 | 0 |
| tracking_failures | 0 | 0 |
| latency_changes | 0 | 0 |
| code_move_ps | -47.58 | -40.08 |
| characterisation_cpu_minutes | 12.74 | 16.22 |
| bench_cpu_minutes | 15.85 | 20.09 |
| Wall time (min) | 9.9 | 12.4 |

Tracking ended in DONE at all six extremes, in 1 pass for the combined
step of supply and temperature and in 2 or 3 passes for the whole supply
and temperature steps (TRACK_PASSES read from the runs' logic records). The
temperature step at ss_cold, which ended with 0xd8 and 0.174 UI in the CI
run of d6eb052 under the earlier rule, is now re-centred with code moves
of -41.7 to -47.6 ps and a margin of 0.343 UI. The per-condition figures
are those of the six matching rows of the table in section 6.4.

### 6.4 Every pair of extremes

The table gives every pair of training and run condition from run 3. The
columns are those of section 2.2, with the passes and word clocks of the
tracking added. A tracked margin is taken at zero for a pin that the
aligned-word check found off its trained bit (section 6.5).

| Process | Trained at | Run at | Clock move (ps) | Margin trained / held / tracked (UI) | PRBS errors held | Tracking | Passes | Word clocks | Code moves (ps) |
|---|---|---|---|---|---|---|---|---|---|
| ss | 0.665 V, -40 C | 0.665 V, 125 C | +41.3 | 0.346 / 0.000 / 0.343 | 4,002 | done | 3 | 3,357 | -47.6 to -41.7 |
| ss | 0.665 V, -40 C | 0.735 V, -40 C | -36.4 | 0.346 / 0.064 / 0.327 | 348 | done | 2 | 2,435 | +30.8 to +34.7 |
| ss | 0.665 V, -40 C | 0.735 V, 125 C | +6.5 | 0.346 / 0.241 / 0.325 | 0 | done | 1 | 1,316 | -11.2 to -8.6 |
| ss | 0.665 V, 125 C | 0.665 V, -40 C | -36.8 | 0.347 / 0.000 / 0.000 | 2,928 | 0xd6 | 1 | 270 | +0.0 to +0.0 |
| ss | 0.665 V, 125 C | 0.735 V, -40 C | -67.3 | 0.347 / 0.000 / 0.000 | 3,743 | 0xd6 | 1 | 270 | +0.0 to +0.0 |
| ss | 0.665 V, 125 C | 0.735 V, 125 C | -29.6 | 0.347 / 0.004 / 0.356 | 1,637 | done | 3 | 3,246 | +30.7 to +47.6 |
| ss | 0.735 V, -40 C | 0.665 V, -40 C | +41.7 | 0.341 / 0.069 / 0.357 | 2,814 | done | 2 | 2,323 | -38.9 to -35.9 |
| ss | 0.735 V, -40 C | 0.665 V, 125 C | +87.4 | 0.341 / 0.048 / 0.000 | 1,061 | 0xd6 | 3 | 2,518 | +34.0 to +36.4 |
| ss | 0.735 V, -40 C | 0.735 V, 125 C | +47.5 | 0.341 / 0.000 / 0.000 | 4,309 | 0xd4 | 3 | 1,944 | -49.0 to +0.0 |
| ss | 0.735 V, 125 C | 0.665 V, -40 C | -6.7 | 0.353 / 0.247 / 0.300 | 57 | done | 1 | 1,109 | +6.5 to +11.0 |
| ss | 0.735 V, 125 C | 0.665 V, 125 C | +33.5 | 0.353 / 0.053 / 0.326 | 1,958 | done | 2 | 2,140 | -37.0 to -32.0 |
| ss | 0.735 V, 125 C | 0.735 V, -40 C | -41.4 | 0.353 / 0.000 / 0.291 | 3,328 | done | 3 | 3,370 | +36.6 to +41.7 |
| tt | 0.665 V, -40 C | 0.665 V, 125 C | +38.8 | 0.364 / 0.030 / 0.342 | 3,155 | done | 2 | 2,781 | -47.2 to -38.8 |
| tt | 0.665 V, -40 C | 0.735 V, -40 C | -37.2 | 0.364 / 0.052 / 0.332 | 708 | done | 2 | 3,095 | +38.2 to +41.5 |
| tt | 0.665 V, -40 C | 0.735 V, 125 C | +5.3 | 0.364 / 0.302 / 0.342 | 0 | done | 1 | 1,581 | -9.4 to -5.4 |
| tt | 0.665 V, 125 C | 0.665 V, -40 C | -34.3 | 0.342 / 0.048 / 0.364 | 747 | done | 2 | 2,882 | +34.3 to +42.2 |
| tt | 0.665 V, 125 C | 0.735 V, -40 C | -66.3 | 0.342 / 0.000 / 0.000 | 5,020 | 0xd6 | 1 | 270 | +0.0 to +0.0 |
| tt | 0.665 V, 125 C | 0.735 V, 125 C | -28.7 | 0.342 / 0.098 / 0.330 | 246 | done | 2 | 2,939 | +25.2 to +33.7 |
| tt | 0.735 V, -40 C | 0.665 V, -40 C | +44.1 | 0.350 / 0.000 / 0.334 | 4,047 | done | 2 | 3,047 | -51.8 to -42.8 |
| tt | 0.735 V, -40 C | 0.665 V, 125 C | +88.8 | 0.350 / 0.085 / 0.000 | 639 | 0xd6 | 2 | 2,786 | +31.0 to +41.2 |
| tt | 0.735 V, -40 C | 0.735 V, 125 C | +48.6 | 0.350 / 0.000 / 0.352 | 4,937 | done | 3 | 4,690 | -54.8 to -51.2 |
| tt | 0.735 V, 125 C | 0.665 V, -40 C | -5.3 | 0.329 / 0.291 / 0.364 | 0 | done | 1 | 1,527 | +5.6 to +9.6 |
| tt | 0.735 V, 125 C | 0.665 V, 125 C | +32.8 | 0.329 / 0.098 / 0.342 | 1,415 | done | 2 | 2,724 | -39.0 to -28.4 |
| tt | 0.735 V, 125 C | 0.735 V, -40 C | -41.8 | 0.329 / 0.000 / 0.331 | 2,820 | done | 3 | 4,328 | +44.5 to +48.2 |
| ff | 0.665 V, -40 C | 0.665 V, 125 C | +38.9 | 0.355 / 0.000 / 0.350 | 3,776 | done | 2 | 3,748 | -45.5 to -41.8 |
| ff | 0.665 V, -40 C | 0.735 V, -40 C | -36.2 | 0.355 / 0.115 / 0.388 | 114 | done | 2 | 4,358 | +32.6 to +35.4 |
| ff | 0.665 V, -40 C | 0.735 V, 125 C | +3.6 | 0.355 / 0.321 / 0.369 | 0 | done | 1 | 2,084 | -6.3 to -2.5 |
| ff | 0.665 V, 125 C | 0.665 V, -40 C | -34.4 | 0.357 / 0.075 / 0.373 | 480 | done | 3 | 5,525 | +38.0 to +42.3 |
| ff | 0.665 V, 125 C | 0.735 V, -40 C | -65.5 | 0.357 / 0.000 / 0.000 | 5,319 | 0xd6 | 1 | 270 | +0.0 to +0.0 |
| ff | 0.665 V, 125 C | 0.735 V, 125 C | -30.1 | 0.357 / 0.112 / 0.359 | 93 | done | 2 | 3,836 | +32.7 to +35.3 |
| ff | 0.735 V, -40 C | 0.665 V, -40 C | +41.5 | 0.370 / 0.025 / 0.354 | 3,209 | done | 2 | 3,915 | -39.7 to -37.3 |
| ff | 0.735 V, -40 C | 0.665 V, 125 C | +84.6 | 0.370 / 0.063 / 0.000 | 543 | 0xd6 | 2 | 3,486 | +33.0 to +37.2 |
| ff | 0.735 V, -40 C | 0.735 V, 125 C | +44.7 | 0.370 / 0.000 / 0.350 | 3,988 | done | 2 | 3,964 | -44.4 to -42.9 |
| ff | 0.735 V, 125 C | 0.665 V, -40 C | -3.6 | 0.363 / 0.363 / 0.362 | 0 | done | 1 | 1,991 | +3.7 to +7.7 |
| ff | 0.735 V, 125 C | 0.665 V, 125 C | +34.8 | 0.363 / 0.019 / 0.357 | 3,012 | done | 2 | 3,560 | -40.1 to -37.4 |
| ff | 0.735 V, 125 C | 0.735 V, -40 C | -39.3 | 0.363 / 0.080 / 0.380 | 303 | done | 3 | 5,210 | +36.7 to +39.8 |

Tracking recovered 28 of the 36 pairs. In each of them it ended in DONE,
kept the slips, the FIFO offsets and the latency of 5 word clocks, counted
no PRBS error in 16,384 bits and no wrong word in 200 words a pin, and left
a smallest margin of 0.291 to 0.388 UI. The smallest is that of ss trained
at 0.735 V and 125 C and run at 0.735 V and -40 C. The 28 pairs are the six
combined steps of supply and temperature in the same sense, each in 1 pass
of 1,109 to 2,084 word clocks, and 22 of the 24 whole supply or
temperature steps, each in 2 or 3 passes of 2,140 to 5,525 word clocks.
Their codes moved by up to 54.8 ps, 0.44 UI. Under the earlier rule only
the six combined steps were recovered.

The other 8 pairs ended in FAIL, which asks for retraining. Their causes
are given below, with each pin's model eye at the recorded codes where a
pin matters.

1. Trained at 0.665 V and 125 C and run at 0.735 V and -40 C (ss, tt and
   ff). The clock moved 65.5 to 67.3 ps earlier. In the model, pins of
   both groups then held their codes 48.8 to 61.9 ps from an eye centre,
   at or beyond the eye's edge with no margin. The lock of each group
   failed after its four attempts, so tracking stopped after 270 word
   clocks with every code held, and the aligned-word check at the held
   codes failed on every pin (0xd6).
2. Trained at 0.735 V and -40 C and run at 0.665 V and 125 C (ss, tt and
   ff). The clock moved 84.6 to 88.8 ps later, 0.68 to 0.71 UI, so the held
   codes lay in the next bit's eye. Two or three passes centred them there
   with moves of +31.0 to +41.2 ps, and the aligned-word check failed on
   every pin (0xd6). The model's margin at these codes is 0.315 (ss),
   0.350 (tt) and 0.328 UI (ff), but on the wrong bit.
3. ss trained at 0.665 V and 125 C and run at 0.665 V and -40 C, a
   temperature step that moved the lane bit's clock 36.8 ps earlier. The
   training had placed pins 4 to 6 on an eye one bit later than the other
   pins, at codes 70 to 72 against 28 to 31, with a slip of 7 against 6. Their
   clock paths hold about 42 more codes of line, which drift 11.5 ps more
   over the step. Their eye centres lay 52.2 to 54.1 ps after the sampling
   instant, beyond half their eye widths of 0.758 to 0.789 UI, while those
   of the other pins lay 41.0 to 41.9 ps after it with 0.008 to 0.041 UI of
   margin. The lock of each group failed, as it must with pins 4 and 6 in
   the even group and pin 5 in the odd group outside their eyes. A pin
   whose lock fails after four attempts ends the search of its whole group
   (the LOCK step of the eye search), so no code moved, and tracking
   stopped after 270 word clocks. The aligned-word check at the held codes
   then failed on pins 1 to 6 (0xd6), which hides the cause 0xd4.
4. ss trained at 0.735 V and -40 C and run at 0.735 V and 125 C, a
   temperature step that moved the lane bit's clock 47.5 ps later. The
   held codes lay 44.5 to 47.4 ps before their eye centres, 4.8 to 9.7 ps
   inside the eye edges, with no margin. The even group locked and was centred in
   3 passes (0.298 to 0.357 UI). Pin 1 failed the lock of the odd group, so
   pins 1, 3, 5 and 7 kept their held codes at 0 UI. The aligned-word check
   passed, and tracking ended with 0xd4 naming pin 1.

No pair reached eight passes or a centre off the line, so 0xd7 and the
eighth pass were not exercised. With the codes held, the slice must be
trained again after a supply change of 31.4 to 50.3 mV or a temperature
change of 65.7 to 103.8 C from its training condition, in the direction
that the operating range allows. The smallest of these, 31.4 mV and
65.7 C, are at tt trained at 0.735 V and -40 C and at tt trained at
0.735 V and 125 C. The table gives the twelve trainings.

| Process | Trained at | Code | Supply at -40 C / 125 C (ps/10 mV) | Temperature at 0.665 V / 0.735 V (ps/10 C) | Tolerated shift (ps) | Retrain after (mV) | Retrain after (C) |
|---|---|---|---|---|---|---|---|
| ss | 0.665 V, -40 C | 47 | -5.20 / -4.97 | +2.50 / +2.60 | -18.0 to +23.7 | +34.7 | +94.5 |
| ss | 0.665 V, 125 C | 28 | -4.35 / -4.23 | +2.23 / +2.28 | -18.2 to +21.0 | +43.1 | -81.7 |
| ss | 0.735 V, -40 C | 64 | -5.96 / -5.70 | +2.77 / +2.88 | -18.2 to +24.0 | -40.3 | +83.3 |
| ss | 0.735 V, 125 C | 42 | -4.96 / -4.79 | +2.44 / +2.51 | -19.0 to +21.2 | -44.2 | -75.6 |
| tt | 0.665 V, -40 C | 79 | -5.32 / -4.79 | +2.35 / +2.58 | -21.2 to +21.6 | +39.8 | +91.9 |
| tt | 0.665 V, 125 C | 57 | -4.58 / -4.09 | +2.08 / +2.28 | -17.6 to +23.4 | +42.9 | -84.6 |
| tt | 0.735 V, -40 C | 106 | -6.29 / -5.75 | +2.71 / +2.94 | -22.9 to +19.8 | -31.4 | +67.2 |
| tt | 0.735 V, 125 C | 76 | -5.22 / -4.69 | +2.31 / +2.53 | -16.6 to +20.7 | -44.1 | -65.7 |
| ff | 0.665 V, -40 C | 132 | -5.17 / -5.04 | +2.35 / +2.41 | -24.9 to +19.8 | +48.2 | +83.9 |
| ff | 0.665 V, 125 C | 102 | -4.44 / -4.30 | +2.09 / +2.14 | -21.6 to +18.2 | +50.3 | -103.8 |
| ff | 0.735 V, -40 C | 164 | -5.92 / -5.71 | +2.62 / +2.71 | -20.9 to +21.6 | -36.5 | +79.9 |
| ff | 0.735 V, 125 C | 129 | -5.10 / -4.98 | +2.33 / +2.38 | -24.1 to +20.9 | -41.9 | -101.4 |

`make drift` printed the summary below over the 36 pairs. The bench
counts a pair whose tracking failed with its tracked margin, so
margin_tracked_ui reads 0 from the pairs of items 1, 3 and 4 above.

| Figure | Value |
|---|---|
| supply_ps_per_10mv | -6.295 |
| temperature_ps_per_10c | 2.943 |
| retrain_supply_mv | -31.4 |
| retrain_temperature_c | -65.66 |
| margin_held_ui / margin_tracked_ui | 0 / 0 |
| held_prbs_errors | 70,756 |
| tracked_prbs_errors / tracked_prbs_bits | 0 / 458,752 |
| tracked_words_wrong | 0 |
| tracking_failures | 8 |
| latency_changes | 0 |
| code_move_ps | -54.75 |

### 6.5 Margin of a pin off its bit

The model's eye finds its truth from the PRBS lock of the decisions with
the neighbouring lags tried, so a pin that samples the next bit shows the
margin of that bit. Under the earlier rule tracking moved a code by at most
28.7 ps, and a tracked margin could be read without asking which bit was
sampled. Passes have no such bound, and in the pairs of item 2 of
section 6.4 they centred every pin on the next bit, where the model read
0.315 to 0.350 UI. The drift bench now takes the margin of every pin that
the aligned-word check names (0xd6 and its ERROR_PINS) as zero, and keeps
the model's smallest margin on any bit as margin_tracked_any_bit_ui in its
records. The pair figures of all 36 pairs were computed again by the
changed bench from the logic records of run 3 (2.3 CPU minutes). Only the
three pairs of item 2 changed, from 0.315, 0.350 and 0.328 UI to zero, and
the summary stayed as printed, with tracking_passes added. No pair of runs 1 and 2 ended in 0xd6, so
their figures stand. The records and the log line of each pair now also
hold the passes and word clocks of the tracking, and the summary gives
tracking_passes, the most passes of any pair, which is 3 in run 3.

No other part of `benches/drift.py` assumed the earlier rule. It checks no
error code and no bound on code moves, and code_move_ps reports the largest
move as found.

### 6.6 Problems met

The first `make drift` stopped at its first pair, because the logic
simulation runs in its own folder and made the trainings' parameter paths
absolute but not the drift plan's, and `make drift` passes the relative
folder `build/drift`. The sign-off bench was not affected, because the
sign-off gives it an absolute folder. The drift plan's parameter path is
now made absolute as well.

### 6.7 Cost

The table gives the cost of the three runs, each held to two cores on a
machine shared with other jobs.

| Run | CPU min | Of which characterisation | Wall time (min) |
|---|---|---|---|
| 1, drift bench at ss_cold | 15.85 | 12.74 | 9.9 |
| 2, drift bench at ff_hot | 20.09 | 16.22 | 12.4 |
| 3, `make drift` | 77.58 | 40.79 | 58.8 |

The rest of `make drift`, 36 trainings with their drift, tracking and
margins, took 36.8 CPU minutes against 26.4 under the earlier rule,
because a tracking in passes takes up to 5,525 word clocks.
