* nets of the output cell held by sources
vsupply vdd 0 3.3
vgate vgn 0 1.0
vdrive drive_on 0 3.3
xdut vgn x drive_on 0 0 0 vdd 0 nentap_output
