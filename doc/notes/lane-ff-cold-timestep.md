# Lane at ff_cold stops at the fitted channel

The lane bench at ff_cold, in the sign-off run that preceded this note,
stopped in its pilot run at 61 ps with "timestep too small" at the modal
port `near0` of the fitted DQ channel, while the supplies were still
ramping. The same deck cut to 1 ns ran through with a 1 ps step ceiling, and
stopped at 307 ps with the 2 ps ceiling and a 200 ps supply ramp. A 1 ps
ceiling would roughly double the lane's cost at every corner, which the CI
time cannot carry, so it was not adopted.

The cause is not settled. The fitted channel holds poles up to about 40 GHz
in RC states coupled by G elements, and the port's incident wave is formed
by a B source from the port current, which makes a stiff loop with the
ideal T line of the mode. The fix to try first is in the channel netlist
(the incident wave from linear controlled sources, and the fastest poles
dropped from the fit where the 2 % pulse check allows), not in the lane's
step. Until then the lane rows stay pending at ff_cold.
