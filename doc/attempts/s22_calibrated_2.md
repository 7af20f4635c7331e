# s22_calibrated, attempt 2: wider cascode

The cascode M2c of the output stage was widened (commit 5626483). The worst S22 over the codes within 0.5 dB of the best stayed at -7.90 dB at tt (code 4, three codes under the best), as recorded in signoff/pending at commit 9846dce, so the loaded Q at T, which sets the window, did not fall far enough.
