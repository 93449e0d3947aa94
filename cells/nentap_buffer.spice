.subckt nentap_buffer inp inn x drive_on drive_onb vbp vbn vdd vss
xinput inp inn vgn vbp vdd vss nentap_input_stage
xmiller vgn x vss nentap_miller
xoutput vgn x drive_on drive_onb vbp vbn vdd vss nentap_output

* estimated wire loads
xwg vgn vss cparasitic c=30f
xwx x vss cparasitic c=60f
.ends
