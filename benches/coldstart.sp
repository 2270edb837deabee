AALDER cold start from an empty rail
.include ../cells/aalder_top.spice

* The EMF ramps so that the tank goes from 1.60 V peak at 3 V/ms. The gain of
* 14.05 from EMF to pins was read from this bench at tt. The amplitude is
* measured at the pins, so the gain only sets the start and the rate. The
* figure is the amplitude when PG rises, which a ramp can only put above the
* least amplitude that charges the rail to power-good, so a later start can
* only read high. From 1.5 V at 2 V/ms it read 1.635 / 1.650 V at tt / ff_hot
* after 69 / 86 us of carrier (the clean-clone run before the sleep pump); from
* 1.55 V at 3 V/ms 1.646 / 1.659 V after 38 / 51 us, and from 1.60 V 1.654 /
* 1.658 V after 31 / 26 us, 1.660 V at ss_cold (single runs; schematic
* blocks, core extracted).
.param gain=14.05 start=1.60 rate=3e3

* COIL, Q = 20 AT 13.56 MHZ
BEMF EA RFN_C v = (start + rate*time)/gain * sin(2*pi*13.56e6*time)
RCOIL EA EC 4.3
LCOIL EC RF_P 1u
CTUNE RF_P RFN_C 128p
VIN RFN_C RF_N 0
RBP RF_P 0 100meg
RBN RF_N 0 100meg

* STORAGE, QUIESCENT LOAD ONLY
CST VSTORE 0 1n
CVL VLOAD 0 100p

* VDDL ABSENT DURING A COLD START
VDDL VDDL 0 0
RPD PD 0 1k
VREFS REFS 0 0.6
RREF REFS VREF 10k

XDUT RF_P RF_N VSTORE VLOAD 0 PD VDDL VREF PG aalder_top
* INTEGRATION
* Trapezoidal instead of gear, for about a quarter less CPU time with the
* carrier running. Rerun from the decks of a clean-clone run (tt / ss_cold /
* ff_hot, schematic blocks, core extracted), the carrier at PG read 1.651 /
* 1.658 / 1.656 V, against 1.654 / 1.660 / 1.658 V with gear.
.option method=trap
.tran 2n 400u 0 2n uic

.control
save v(RF_P) v(RF_N) v(VSTORE) v(PG) v(xdut.READY) v(VLOAD)
* STOP AT PG, OR ONCE THE CARRIER HAS PASSED 2.0 V PEAK
* RF_N sits at or under 0 V while RF_P peaks, so RF_P over 2.0 V means a
* differential peak over 2.0 V.
stop when v(PG) > 1.0
stop when v(RF_P) > 2.0
run

* A run without a PG edge prints an error line and no figure, so the row fails.
if vecmax(v(PG)) < 1.0
  echo "Error: PG never rose before the carrier passed 2.0 V peak"
else
  let vd = v(RF_P) - v(RF_N)
  let rdiff = v(xdut.READY) - 0.5*v(VSTORE)
  meas tran tpg when v(PG)=1.0 rise=1
  meas tran tready when rdiff=0 rise=1
  meas tran vrail_ready_v find v(VSTORE) at=tready
  meas tran vrail_pg_v find v(VSTORE) at=tpg
  let from = tpg - 0.3u
  meas tran vin_pg_v max vd from=$&from to=$&tpg
  meas tran vload_max_v max v(VLOAD) from=0 to=$&from
  let tpg_us = tpg*1e6
  print tpg_us
end
.endc
.end
