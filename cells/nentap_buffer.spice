.subckt nentap_buffer inp inn x drive_on sleep sleepb chop1 chop2 vbp vbn vdd vss
xinput inp inn vgn chop1 chop2 sleep vbp vbn vdd vss nentap_input_stage
xmiller vgn x vss nentap_miller
xready diode vbn drive_on sleep drive_en drive_enb vdd vss nentap_ready
xoutput vgn x drive_en drive_enb sleep sleepb diode vbp vbn vdd vss nentap_output

* estimated wire loads
xwg vgn vss cparasitic c=30f
xwx x vss cparasitic c=60f
.ends
