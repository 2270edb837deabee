AALDER compensation taps against the rail, carrier off
.include ../cells/aalder_top.spice

* The rail rests at 1.0 V for 40 us, then ramps to 3.0 V in 400 us, slow
* beside every settling time of the taps.
VRAIL RS 0 pwl(0 0 10u 1.0 50u 1.0 450u 3.0)
RRAIL RS VSTORE 10
CST VSTORE 0 1n
LCOIL RF_P RCX 1u
RCOIL RCX RF_N 4.3
RBP RF_P 0 100meg
RBN RF_N 0 100meg
VDDL VDDL 0 {vdd}
RPD PD 0 1k
VREFS REFS 0 0.6
RREF REFS VREF 10k
CVL VLOAD 0 100p
XDUT RF_P RF_N VSTORE VLOAD 0 PD VDDL VREF PG aalder_top
.tran 50n 450u

.control
run
let vbp = v(VSTORE) - v(xdut.VBP)
let vcp = v(VSTORE) - v(xdut.VCP)
let wcn = v(xdut.VBN)/v(xdut.VCN)
let wcp = vbp/vcp
foreach point 49u 90u 130u 210u 250u 450u
  meas tran rail find v(VSTORE) at=$point
  meas tran vbn find v(xdut.VBN) at=$point
  meas tran vcn find v(xdut.VCN) at=$point
  meas tran vbp_from_rail find vbp at=$point
  meas tran vcp_from_rail find vcp at=$point
end
.endc
.end
