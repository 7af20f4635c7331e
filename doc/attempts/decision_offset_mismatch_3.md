# decision_offset_mismatch, attempt 3: larger comparator devices

On the schematic of commit 4ab72eb (`signoff sim signoff/parlo.toml offset --corner tt --schematic --samples 10`) the worst seed is seed 4 at -3.79 mV (F -3.29 mV), so the miss is not the layout's. Each comparator pair was enlarged in turn, with the device list and so the seeds' draws unchanged:

| change | worst F - S over the 10 seeds (mV) |
|---|---|
| none | 3.79 (seed 4) |
| input pair XM1, XM2 at 120u/1.1u (twice the area) | 3.86 (seed 4) |
| latch pMOS XM3, XM4 at 16u/0.4u (four times the area) | 5.28 (seed 9) |
| latch nMOS XM5, XM6 at 8u/0.52u (twice the area) | 3.67 (seed 4) |

The pair is not the main term for seed 4. A longer XM3 and XM4 lowered seed 4 to 2.23 mV but moved the offset onto the other devices, as their comment in ip/comparator.sp warns, and seed 9 rose to 5.28 mV. No change held the worst seed under 3.5 mV, so the comparator keeps its sizes.
