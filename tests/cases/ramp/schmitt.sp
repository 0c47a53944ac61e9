* ------------------------------------------------------------------
* schmitt.sp: a receiver with known thresholds, 1.4 V up and 1.0 V down
* ------------------------------------------------------------------
* The output switches where V(pad) crosses 1.4 V less 0.4 V times the output
* as a share of 1.8 V; the 1 kohm and 1 pF hold the output between steps.
Bswitch drive 0 V = 0.9 * (1 + tanh((v(pad) - 1.4 + 0.4 * v(out) / 1.8) / 0.0002))
Rhold drive out 1k
Chold out 0 1p
