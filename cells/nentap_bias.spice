.subckt nentap_bias vbp vbn sleep sleepb vdd vss

* beta multiplier core
xcore_n1 core_n core_n vss vss sg13_hv_nmos w=3u l=2u ng=3 ; three nmos units at gm/id 8.7 (1 A/m, l=2u, tt), so core_n is the unit gate voltage
xcore_n2 core_p core_n degen vss sg13_hv_nmos w=12u l=2u ng=12 ; four times xcore_n1, gm/id 14 at 0.25 A/m
xdegen degen vss vss rppd w=1u l=21.5u b=5 ; sets 1 uA a unit at tt with the unit drain at mid-supply
xcore_p1 core_p core_p vdd vdd sg13_hv_pmos w=6u l=2u ng=3 ; three pmos units at gm/id 7.0 (0.5 A/m, l=2u, tt)
xcore_p2 core_n core_p vdd vdd sg13_hv_pmos w=6u l=2u ng=3

* output diodes
xfeed_p vbn core_p vdd vdd sg13_hv_pmos w=4u l=2u ng=2 ; two units each, which keeps the lines off the core
xdiode_n vbn vbn vss vss sg13_hv_nmos w=2u l=2u ng=2
xfeed_n vbp core_n vss vss sg13_hv_nmos w=2u l=2u ng=2
xdiode_p vbp vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=2

* start-up
* static, so it kicks whenever core_n is low and not only on a fast supply edge
xstart_load start core_n start_top vdd sg13_hv_pmos w=0.5u l=200u ; long, 60 to 220 nA left while the core runs
xstart_on start_top sleep vdd vdd sg13_hv_pmos w=0.5u l=0.5u ; opens the load in power-down, where core_n at vss would pass 0.3 uA
xstart_sense start core_n vss vss sg13_hv_nmos w=2u l=2u ng=2 ; two units, holds start under 10 mV at every corner
xstart_kick core_p start vss vss sg13_hv_nmos w=1u l=2u

* power-down: the core's gates to their off rails, the kick held off and the lines pulled apart
* shortest lengths, as each is only a switch; every one is off while the bias runs
xoff_core_p core_p sleepb vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xoff_core_n core_n sleep vss vss sg13_hv_nmos w=0.5u l=0.6u
xoff_start start sleep vss vss sg13_hv_nmos w=0.5u l=0.6u
xoff_vbp vbp sleepb vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xoff_vbn vbn sleep vss vss sg13_hv_nmos w=0.5u l=0.6u

* estimated wire loads
xwire_core_n core_n vss cparasitic c=5f
xwire_core_p core_p vss cparasitic c=5f
xwire_degen degen vss cparasitic c=5f
xwire_start start vss cparasitic c=3f
xwire_vbp vbp vss cparasitic c=20f
xwire_vbn vbn vss cparasitic c=20f

.ends
