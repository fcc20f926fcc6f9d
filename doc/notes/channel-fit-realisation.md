# Channel fit: convergence, passivity and ngspice speed

The first fit took the whole DQ channel as one six-port with a common delay removed, sampled every 200 MHz from DC. Its error grew as poles were added (rms 0.12 at order 26, 0.46 at order 62), because the skin-effect and dielectric region below 200 MHz was not resolved and the spread of the modal delays was left in the data. The fit now removes each mode's own delay with one ideal line for each mode, splits the modes by mirror symmetry into separate fits, and samples 30 log-spaced points below 1 GHz before 100 MHz steps to 40 GHz.

With that grid, the enforcement routine of scikit-rf could not remove passivity violations of about 1e-5 near 1 MHz, because it samples linearly to the top of the band and would have needed more than 1e5 samples. The generator now scales a fit down by twice its sampled excess when the excess is below 1e-3, and refuses a larger one. A trial with 9 complex poles gave a DQS fit that was active by 2 % and was refused in this way.

The DQS even-mode fit kept a pole at 37 GHz with a quality factor near 3900 and a negligible residue. The skimming of scikit-rf removed it but also several useful poles and more than doubled the worst error, and its adding-and-skimming fit left a DQ fit that was active by 31 %. The generator now drops only poles with a quality factor above 50 and refits the rest.

In ngspice the first realisation summed the reflected waves in B sources of about 200 terms each and took 11 s for the 20 ns DQ pulse deck of the channel test, about 6 s of it loading the B sources. Complex pole pairs realised as a capacitor with a series RL took 56 s, almost all of it in matrix factoring. Pole pairs are now two RC states turned into each other by G elements, and every term of a reflected wave is its own G element, which brings the same deck to 2 to 3 s.

All the figures above come from exploratory runs of the fit and of the test's pulse deck during development, which were not kept. The current fit's figures are printed by `python3 -m model.channel --write benches/channel`, and the current deck times by `pytest -s tests/test_channel.py`.

In the transistor lane the two channels cost little. The DQ pulse deck of the channel test holds 239 equations and loads in 23 µs a Newton iteration, against about 24 ms for the whole lane at tt, and the lane deck took the same time points with and without the channels (runs of the lane simulation cost note). A stall of the lane at ff_cold was reported at the DQ channel's port `near0`, but it lay in the transistors of the receive side and stayed when ideal lines replaced both channels (the note on the lane at ff_cold), so the realisation was kept.
