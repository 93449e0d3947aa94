* first guesses of the whole macro, instance xdut, in the state that the deck's parameters sel, force,
* sleep, node0 to node3 and phase ask for; the fixture and every deck that places the macro include them
* operating point: first guesses for every latch and switch drive, in the state that the deck's pins
* ask for, and for the loop's main nodes; Newton's method from them, continued by gmin stepping and
* then source stepping from the same guesses where Newton's method alone does not converge. From
* ngspice's own guess the latches can settle in states that the pins do not ask for. The transient
* fallback is off, so that a failed solution stops the run and is never replaced by the end of a
* transient. measure-mode values are from the typical corner at 3.3 V, written against vdd where a
* node follows it
.control
optran 1 1 1 0 1u 0
echo "operating point from the macro's first guesses by Newton's method, gmin and source stepping where it does not converge, no transient fallback"
.endc
.param chop_first={phase==1}
.param fx_on={1-sleep} fx_measure={(1-force)*(1-sleep)} fx_force={force*(1-sleep)}
.param fx_node={(sel==0)*node0 + (sel==1)*node1 + (sel==2)*node2 + (sel==3)*node3}
* vgn and the mirror's diode sit near 0.68 V over the corners; vgn rises as the pad falls, because the
* decks load the pad to mid-supply
.param fx_vgn={0.68 - 0.12*(fx_node - 0.75)}

* level shifters
.nodeset
+ v(xdut.xshift0.inb)={vddd*(1-(fx_on*(sel==0)))} v(xdut.xshift0.q)={vdd*(fx_on*(sel==0))} v(xdut.xshift0.qb)={vdd*(1-(fx_on*(sel==0)))}
+ v(xdut.mux_on0)={vdd*(fx_on*(sel==0))} v(xdut.mux_off0)={vdd*(1-(fx_on*(sel==0)))}
+ v(xdut.xshift1.inb)={vddd*(1-(fx_on*(sel==1)))} v(xdut.xshift1.q)={vdd*(fx_on*(sel==1))} v(xdut.xshift1.qb)={vdd*(1-(fx_on*(sel==1)))}
+ v(xdut.mux_on1)={vdd*(fx_on*(sel==1))} v(xdut.mux_off1)={vdd*(1-(fx_on*(sel==1)))}
+ v(xdut.xshift2.inb)={vddd*(1-(fx_on*(sel==2)))} v(xdut.xshift2.q)={vdd*(fx_on*(sel==2))} v(xdut.xshift2.qb)={vdd*(1-(fx_on*(sel==2)))}
+ v(xdut.mux_on2)={vdd*(fx_on*(sel==2))} v(xdut.mux_off2)={vdd*(1-(fx_on*(sel==2)))}
+ v(xdut.xshift3.inb)={vddd*(1-(fx_on*(sel==3)))} v(xdut.xshift3.q)={vdd*(fx_on*(sel==3))} v(xdut.xshift3.qb)={vdd*(1-(fx_on*(sel==3)))}
+ v(xdut.mux_on3)={vdd*(fx_on*(sel==3))} v(xdut.mux_off3)={vdd*(1-(fx_on*(sel==3)))}
+ v(xdut.xshiftf.inb)={vddd*(1-(fx_on*force))} v(xdut.xshiftf.q)={vdd*(fx_on*force)} v(xdut.xshiftf.qb)={vdd*(1-(fx_on*force))}
+ v(xdut.force_on)={vdd*(fx_on*force)} v(xdut.force_off)={vdd*(1-(fx_on*force))}
+ v(xdut.xshiftd.inb)={vddd*(1-(fx_measure))} v(xdut.xshiftd.q)={vdd*(fx_measure)} v(xdut.xshiftd.qb)={vdd*(1-(fx_measure))}
+ v(xdut.drive_on)={vdd*(fx_measure)} v(xdut.drive_off)={vdd*(1-(fx_measure))}
+ v(xdut.xshiftg.inb)={vddd*(1-(fx_measure))} v(xdut.xshiftg.q)={vdd*(fx_measure)} v(xdut.xshiftg.qb)={vdd*(1-(fx_measure))}
+ v(xdut.ground_on)={vdd*(fx_measure)} v(xdut.ground_off)={vdd*(1-(fx_measure))}
+ v(xdut.xshifts.inb)={vddd*(1-(sleep))} v(xdut.xshifts.q)={vdd*(sleep)} v(xdut.xshifts.qb)={vdd*(1-(sleep))}
+ v(xdut.sleep)={vdd*(sleep)} v(xdut.sleepb)={vdd*(1-(sleep))}
+ v(xdut.xshiftc1.inb)={vddd*(1-(chop_first))} v(xdut.xshiftc1.q)={vdd*(chop_first)} v(xdut.xshiftc1.qb)={vdd*(1-(chop_first))}
+ v(xdut.chop1)={vdd*(chop_first)} v(xdut.chop1b)={vdd*(1-(chop_first))}
+ v(xdut.xshiftc2.inb)={vddd*(1-(1-chop_first))} v(xdut.xshiftc2.q)={vdd*(1-chop_first)} v(xdut.xshiftc2.qb)={vdd*(1-(1-chop_first))}
+ v(xdut.chop2)={vdd*(1-chop_first)} v(xdut.chop2b)={vdd*(1-(1-chop_first))}

* chopper phase latch and its non-overlapping phases
.nodeset v(xdut.xchop.q)={vdd*chop_first} v(xdut.xchop.qb)={vdd*(1-chop_first)}
+ v(xdut.phase1)={vdd*chop_first} v(xdut.phase2)={vdd*(1-chop_first)}
+ v(xdut.xchop.early1)={vdd*(1-chop_first)} v(xdut.xchop.late1)={vdd*chop_first}
+ v(xdut.xchop.early2)={vdd*chop_first} v(xdut.xchop.late2)={vdd*(1-chop_first)}
+ v(xdut.xchop.qtop)={vdd*chop_first} v(xdut.xchop.qbtop)={vdd*(1-chop_first)}
+ v(xdut.xchop.top1)={vdd*chop_first} v(xdut.xchop.top2)={vdd*(1-chop_first)}

* detector, bias and ready latch
.nodeset v(xdut.hold)=0 v(xdut.xdetect.sense)={0.04*fx_on} v(xdut.xdetect.tail_n)={vdd-0.78-0.12*sleep}
+ v(xdut.xdetect.tail_p)={vdd} v(xdut.xdetect.valid)={vdd}
+ v(xdut.xbias.core_n)={0.79*fx_on} v(xdut.xbias.core_p)={vdd-0.92*fx_on} v(xdut.vbn)={0.79*fx_on}
+ v(xdut.vbp)={vdd-0.93*fx_on} v(xdut.xbias.degen)={0.1*fx_on} v(xdut.xbias.start)=0
+ v(xdut.xbias.start_top)={vdd-vdd/2*sleep}
+ v(xdut.xbuffer.xready.mid)=0 v(xdut.xbuffer.xready.ok)={vdd*fx_on} v(xdut.xbuffer.xready.ready)={vdd*fx_on}
+ v(xdut.xbuffer.xready.readyb)={vdd*sleep}

* loop, pad and string, with the pad held at 0 V in force mode as the force decks start
.nodeset v(xdut.mux_out)={fx_node*(1-fx_force)} v(xdut.fb)={fx_node*fx_measure + vdd/2*sleep}
+ v(pad)={2*fx_node*fx_measure + vdd/2*sleep} v(xdut.x)={2*fx_node*fx_measure + vdd/2*sleep}
+ v(xdut.xstring.sw)={vdd/2*sleep}
+ v(xdut.xbuffer.xinput.gate1)={fx_node*fx_measure + vdd/2*sleep} v(xdut.xbuffer.xinput.gate2)={fx_node*(1-fx_force)}
+ v(xdut.xbuffer.xinput.drain1)={(0.93 + 0.2*fx_node)*fx_measure + 0.82*fx_force}
+ v(xdut.xbuffer.xinput.drain2)={(0.93 + 0.2*fx_node)*fx_measure + 0.82*fx_force}
+ v(xdut.xbuffer.xinput.tail)={(1.51 + 0.73*fx_node)*fx_measure + 1.31*fx_force + 1.2*sleep}
+ v(xdut.xbuffer.xinput.mirror)={0.68*fx_measure + 0.55*fx_force}
+ v(xdut.xbuffer.xinput.source1)={0.11*fx_measure + (0.16*chop_first + 0.01*(1-chop_first))*fx_force}
+ v(xdut.xbuffer.xinput.source2)={0.11*fx_measure + (0.01*chop_first + 0.16*(1-chop_first))*fx_force}
+ v(xdut.xbuffer.xinput.branch1)={0.68*fx_measure + (0.55*chop_first + 0.02*(1-chop_first))*fx_force}
+ v(xdut.xbuffer.xinput.branch2)={0.68*fx_measure + (0.02*chop_first + 0.55*(1-chop_first))*fx_force}
+ v(xdut.xbuffer.vgn)={fx_vgn*fx_measure} v(xdut.xbuffer.xmiller.mid)={fx_vgn*fx_measure}
+ v(xdut.xbuffer.diode)={vdd-0.99*fx_on-0.53*sleep} v(xdut.xbuffer.drive_en)={vdd*fx_measure}
+ v(xdut.xbuffer.drive_enb)={vdd*(1-fx_measure)}
+ v(xdut.xbuffer.xoutput.cz)={1.12*fx_on} v(xdut.xbuffer.xoutput.dr)={1.12*fx_on}
+ v(xdut.xbuffer.xoutput.g20)={0.65*fx_on + 0.36*sleep} v(xdut.xbuffer.xoutput.sd)={vdd*(1-fx_measure)}
+ v(xdut.xbuffer.xoutput.sdr)={vdd*sleep} v(xdut.xbuffer.xoutput.vgp)={vdd-(0.66+0.15*(fx_node-0.75))*fx_measure}
+ v(xdut.xbuffer.xoutput.vgpr)={vdd-0.64*fx_on}
