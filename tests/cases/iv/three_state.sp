* ------------------------------------------------------------------
* three_state.sp: a pad with a metered pull-down and pull-up
* ------------------------------------------------------------------
* Each driver is a tanh conductance behind its own meter, scaled by the
* level on its enable node, so every state leaves its own current at the
* pad. Between 0 V and 3.3 V the current is
* V(n_pd) 40m tanh(V / 0.8) + V(n_pu) 30m tanh((V - 3.3) / 1.2) + V / 100k,
* and beyond the rails the clamp diodes take over.
.model clamp d is=1e-14 n=1.05 rs=2
Vsupply supply 0 dc 3.3
Vmeter_pd pad pd dc 0
Bpd pd 0 I = v(n_pd) * 40m * tanh(v(pd) / 0.8)
Vmeter_pu pad pu dc 0
Bpu pu supply I = v(n_pu) * 30m * tanh(v(pu, supply) / 1.2)
Dgnd 0 pad clamp
Dpower pad supply clamp
Rleak pad 0 100k
