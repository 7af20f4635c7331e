# decision_offset_mismatch, attempt 1: held level raised

On the drawn IP of commit 4ab72eb, with every block extracted and pre_layout=1, the offset bench on the 10 seeds at tt gave F - S from 0.47 to 3.97 mV, seed 7 over the 3.5 mV limit (F 3.51 mV, S -0.47 mV). The seeds draw anew whenever the device list changes, and drawing the detector split CA and CB into four cmims, so these are new samples of the same statistics. The detector's bias VDB had just gone from 0.50 to 0.32 V, which lowered the comparator's input common level from about 0.45 to 0.385 V and raised the pMOS pair's overdrive. XDr was set back to 16 um (VDB about 0.42 V) and the bias redrawn. Seed 7 read 4.08 mV, so the common level is not the cause. Run: `signoff sim signoff/parlo.toml offset --corner tt --samples 10` on a copy of commit 4ab72eb with that change.
