* shield.sp  a linear driver into a shielding pi
* ==========================================================================================

* The second review's cases 2 and 3. The lumped Ceff's slew beside this run is a hand
* figure, ln 4 x 600 ohm x 24.1 fF = 20.0 ps.

* ------------------------------------------------------------------------------------------
* step, driver and pi
* ------------------------------------------------------------------------------------------
.param vdd=1.8
vin in 0 PWL(0 0 10p 0 10.001p 1.8)
rdrv in pin 600
cnear pin 0 15f
rpi pin far 900
cfar far 0 300f

* ------------------------------------------------------------------------------------------
* measures
* ------------------------------------------------------------------------------------------
.tran 0.01p 3n 0 0.05p
.meas tran t20 WHEN v(pin)=0.36 RISE=1
.meas tran t50 WHEN v(pin)=0.9 RISE=1
.meas tran t80 WHEN v(pin)=1.44 RISE=1
.meas tran tfar50 WHEN v(far)=0.9 RISE=1
.end
