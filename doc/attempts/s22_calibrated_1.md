# s22_calibrated, attempt 1: rppd shunt at T

On the first cut (L-section match, S22 over the codes within 0.5 dB of the best at -7.46 dB at ff_cold as first built), an 800 ohm rppd from T to VDD was added to lower the loaded Q at T. The tank loss was already close to the transformed load at tt, so the shunt moved the match past it and flattened S21 against code. More codes fell inside the 0.5 dB window, and the worst S22 there went from -9.3 to -7.8 dB at tt. The shunt was removed. Figures as recorded in signoff/pending at commit 9846dce and in doc/failures.md.
