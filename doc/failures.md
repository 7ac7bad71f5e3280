# Design failures

One entry a failure met while designing: what failed, its cause, its fix. Newest last.

## Development deck

- **The behavioural loop deck crashed ngspice (signal 11) before its first time point.** Cause:
  the behavioural bias drove ideal currents into the stand-in consumers' ib ports, which had no
  DC path (ngspice 45 with XSPICE crashed on the floating nodes instead of reporting a singular
  matrix). Fix: each stand-in current has 5 kohm to vss (bench/behavioural/bias.sp).
- **The behavioural loop first ran 1.5 MHz off its lock voltage.** Cause: the trapezoidal rule
  at 5 ps steps shifts a 4 GHz resonator by about 0.04%, so the hand figure of the lock voltage
  was 10 mV off, and the loop spent its run pulling C1. Fix: bench/loop.py finds the lock
  voltage from free-running runs with the same time step before the lock run.
