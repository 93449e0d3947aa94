.subckt nentap_ready diode vbn drive_on sleep drive_en drive_enb vdd vss
* the drive turns on only once the servo carries its current: with no current in Ms, vgp would sit at
* vgn + |Vt| and Mp would pull the pad toward vdd. The controller's count is only a floor under this.

* servo sense: a narrow unit at xis's length, mirroring the servo's current from the diode node, against
* a quarter of a bias unit; ok rises once the sense carries more than the sink
xsense ok diode vdd vdd sg13_hv_pmos w=4u l=7u ; 4/7 of an xis unit: about 2.1 to 2.4 times the sink with the servo settled at every corner, so ok rises near half its current
xsink ok vbn vss vss sg13_hv_nmos w=1u l=8u ; a quarter of the 1/2 um bias unit
* once up, ok is latched until power-down, so the drive never drops while the servo moves
xlatch ok readyb vdd vdd sg13_hv_pmos w=0.3u l=4u ; weak, loses at once to xclear
xclear ok sleep vss vss sg13_hv_nmos w=0.5u l=0.6u

* logic, shortest lengths for the full supply
xi1n readyb ok vss vss sg13_hv_nmos w=0.5u l=0.6u
xi1p readyb ok vdd vdd sg13_hv_pmos w=1u l=0.5u
xi2n ready readyb vss vss sg13_hv_nmos w=0.5u l=0.6u
xi2p ready readyb vdd vdd sg13_hv_pmos w=1u l=0.5u
* nand of the controller's drive and ready
xnan1 drive_enb drive_on mid vss sg13_hv_nmos w=2u l=0.6u
xnan2 mid ready vss vss sg13_hv_nmos w=2u l=0.6u
xnap1 drive_enb drive_on vdd vdd sg13_hv_pmos w=2u l=0.5u
xnap2 drive_enb ready vdd vdd sg13_hv_pmos w=2u l=0.5u
* drives the pulls and xsw as the level shifter did
xi3n drive_en drive_enb vss vss sg13_hv_nmos w=2u l=0.6u
xi3p drive_en drive_enb vdd vdd sg13_hv_pmos w=4u l=0.5u
.ends nentap_ready
