# calring design failures

Each entry records a design failure met while building calring, its cause and
its fix. Entries are grouped by block.

## 1 Behavioural loop

**Loop did not respond to vint.** The behavioural loop deck slipped cycles at a
constant 2 % beat while vint ran away to the rail. The oscillator gain had been
entered as 400e6 Hz/A where 400 MHz/mA (4e11 Hz/A) was meant, so the fine path
moved the frequency by 0.3 MHz instead of 300 MHz. The gain is now computed in
the deck from the slope, centre frequency and centre current.

**No operating point with the transistor blocks.** The first loop deck with the
transistor reference buffer, post-divider and output buffer spent minutes in
gmin and source stepping and then in a transient operating point. The dynamic
TSPC nodes and the latches have no unique DC state. The loop decks now ramp the
supply and every bench driver from 0 V over 20 ns, as at power-up, so the
operating point is the trivial all-zero one.

**Behavioural phase integrator stuck at 3.5e17.** The stand-in oscillator's
phase integrator was gated by u(time), which is 0.5 at the operating point, so
the integrator's 1 GΩ shunt charged to 3.5e17 cycles and double precision lost
the phase. The gate is now u(time - 1 ps).
