# s22_calibrated, attempt 3: capacitive tap

The L-section was replaced by a capacitive tap (Cs in series, Cp from RFOUT to VSS) that sets the load at T near 110 ohm, for a lower loaded Q (commit ad80f3b). On the schematic with estimated wire loads the row was met at the four corners. On the extracted core (CI run of commit d4f97a5, again in run 84b5651) it reads -9.00 dB at tt, -7.74 dB at ss_cold, -8.05 dB at ss_hot and -8.10 dB at ff_cold. A tap for 95 ohm at T, for a still lower loaded Q, flattened S21 against code so that the pick margin fell to 3.8 mV at ff_cold, and the tap went back to 110 ohm (doc/failures.md).

Analysis: at the edge of the 0.5 dB window the tank is detuned by about 0.35 of its conductance, and the band edges add about 0.033 times the loaded Q. Holding -8 dB there needs a loaded Q at T of 2.4 or less with the loss matched to the load. Every way to that Q costs either current (a lower load at T) or tuning slope, and the slope is what the detector and the comparator decide on.
