* rmux8_2 sanity: extracted (pex) netlist, tt, 1.8 V
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/signoff/draft_rmux8_2/rmux8_2.pex.spice
VDD vpwr 0 1.8
VSS vgnd 0 0
* data A7..A0 = 1 0 1 1 0 0 1 0
VA0 a0 0 0
VA1 a1 0 1.8
VA2 a2 0 0
VA3 a3 0 0
VA4 a4 0 1.8
VA5 a5 0 1.8
VA6 a6 0 0
VA7 a7 0 1.8
VS0 s0 0 PULSE(0 1.8 2n 50p 50p 1.95n 4n)
VS1 s1 0 PULSE(0 1.8 4n 50p 50p 3.95n 8n)
VS2 s2 0 PULSE(0 1.8 8n 50p 50p 7.95n 16n)
XU a0 a1 a2 a3 a4 a5 a6 a7 s0 s1 s2 x vgnd vgnd vpwr vpwr rmux8_2
CL x 0 10f
.tran 10p 16n
.control
run
let k = 0
while k < 8
  let t = 2n*k + 1.9n
  meas tran v_code_$&k FIND v(x) AT=$&t
  let k = k + 1
end
meas tran tpd TRIG v(s0) VAL=0.9 RISE=1 TARG v(x) VAL=0.9 CROSS=1
.endc
.end
