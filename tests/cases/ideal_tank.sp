* ------------------------------------------------------------------------------
* ideal_tank.sp    Parallel LCR with a tanh negative conductance
* ------------------------------------------------------------------------------

* The including deck sets rtank, ctank, gain and knee, the voltage scale of
* the tanh. Only the resistor is noisy. The inductor is left to the including
* deck, because a held node would short it at DC.

.subckt ideal_tank a
r1    a    0    {rtank}
c1    a    0    {ctank}
bneg  0    a    i = gain * knee / rtank * tanh(v(a) / knee)
.ends ideal_tank
