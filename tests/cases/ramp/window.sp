* ------------------------------------------------------------------
* window.sp: a pad load with two stable states between 0.8 V and 1.2 V
* ------------------------------------------------------------------
* The switch closes above 1.2 V and opens below 0.8 V, so inside that
* window the slow ramp's two halves follow different branches: 10 kohm on
* the way up, 10 kohm parallel to 1 kohm on the way down.
.model latch sw vt=1 vh=0.2 ron=1k roff=1g
Rbase pad 0 10k
S1 pad 0 pad 0 latch
