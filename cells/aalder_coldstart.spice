.subckt aalder_coldstart RF_P RF_N VSTORE VSS

* HIGH SIDE, DIODE-CONNECTED
* The wells sit at VSTORE. A cross-coupled pair here would crowbar the rail
* while the coil shorts RF_P to RF_N at DC, so each device is a diode.
XMDP VSTORE VSTORE RF_P VSTORE sg13_hv_pmos w=100u l=0.4u ng=10   $ lifts an empty rail past READY at ss, -40 C
XMDN VSTORE VSTORE RF_N VSTORE sg13_hv_pmos w=100u l=0.4u ng=10  $ matches XMDP

* LOW SIDE, CROSS-COUPLED
XMXP RF_P RF_N VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4    $ full-swing gates, small beside the bridge
XMXN RF_N RF_P VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4           $ matches XMXP
.ends
