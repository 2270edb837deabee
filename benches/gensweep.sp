AALDER compensation taps against the rail, carrier off
.include ../cells/aalder_top.spice

* The rail steps through six levels and rests 60 us on each, so that the
* taps and the floating gates behind R_Q have settled when they are read.
VRAIL RS 0 pwl(0 0 10u 1.0 70u 1.0 72u 1.2 130u 1.2 132u 1.4 190u 1.4 192u 1.8 250u 1.8 252u 2.0 310u 2.0 312u 3.0 370u 3.0)
RRAIL RS VSTORE 10
CST VSTORE 0 1n
LCOIL RF_P RCX 1u
RCOIL RCX RF_N 4.3
* The tuning capacitor stays across the pins as in the application. Without it
* biasstart on the extracted core ran for over 10 minutes at ff_hot after the
* PD pulse, against 15 s with it.
CTUNE RF_P RF_N 128p
RBP RF_P 0 100meg
RBN RF_N 0 100meg
VDDL VDDL 0 {vdd}
RPD PD 0 1k
VREFS REFS 0 0.6
RREF REFS VREF 10k
CVL VLOAD 0 100p
XDUT RF_P RF_N VSTORE VLOAD 0 PD VDDL VREF PG aalder_top
.tran 50n 370u

.control
run
let vbp = v(VSTORE) - v(xdut.VBP)
let vcp = v(VSTORE) - v(xdut.VCP)
foreach point 69u 129u 189u 249u 309u 369u
  meas tran rail find v(VSTORE) at=$point
  meas tran vbn find v(xdut.VBN) at=$point
  meas tran vcn find v(xdut.VCN) at=$point
  meas tran vbp_from_rail find vbp at=$point
  meas tran vcp_from_rail find vcp at=$point
end
.endc
.end
