# calring design failures

Each entry records a design failure met while building calring, its cause and
its fix. Entries are grouped by block.

## 1 Behavioural loop

**Loop did not respond to vint.** The behavioural loop deck slipped cycles at a
constant 2 % beat while vint ran away to the rail. The oscillator gain had been
entered as 400e6 Hz/A where 400 MHz/mA (4e11 Hz/A) was meant, so the fine path
moved the frequency by 0.3 MHz instead of 300 MHz. The gain is now computed in
the deck from the slope, centre frequency and centre current.
