# decision_offset_mismatch, attempt 2: held level at the first cut's

As attempt 1, with XDr at 18 um (VDB about 0.47 V, the held level near the first cut's 0.45 V). Seed 7 read 4.55 mV and seed 1 3.28 mV, worse than at 0.32 V. The detector stays at VDB 0.32 V, where the pick margin at ss_cold is 11.2 mV. Run: `signoff sim signoff/parlo.toml offset --corner tt --samples 10` on a copy of commit 4ab72eb with that change.
