* ------------------------------------------------------------------
* rc_driver.sp: a first-order driver of 100 ohm and 10 pF on the pad
* ------------------------------------------------------------------
* Into the 50 ohm fixture the pad sees 33.3 ohm and 10 pF, so tau is
* 333.3 ps and 20 % to 80 % takes tau ln 4 = 462.1 ps. The swing is a third
* of the data pin's 1.8 V into either fixture.
Edrive drive 0 n_out 0 1
Rdrive drive pad 100
Cpad pad 0 10p
