* resistive divider in place of the rectifier, for the efficiency code
* A 1.6 V peak, 13.56 MHz source across 1 kohm in series with 3 kohm.
* The 3 kohm part stands for the load, so PCE is exactly 75 %.
VS A B sin(0 1.6 13.56e6)
VIP A RF_P 0
VIN B RF_N 0
R1 RF_P MID 1k
VOUT MID OUT 0
R2 OUT RF_N 3k
RB B 0 1meg
.tran 0.2n 2.5u 0 0.2n
.control
run
wrdata divider.dat v(RF_P) v(RF_N) i(VIP) i(VIN) v(MID,RF_N) i(VOUT)
.endc
.end
