* qcirc: input 1 dB compression from port 1 to port 2 at 2 GHz
.param iref = 100u
.param period = 0.5n

XDUT p1 p2 p3 vdd 0 iref qcirc

* Integrate by Gear, as the trapezoidal rule stops on a too small timestep at +8 dBm at res_high_hbt_fast
.option method=gear

* Feed the block
VDD vdd 0 DC {vdd}
IREF vdd iref DC {iref}

* Drive port 1 at 2 GHz from 50 ohm and end ports 2 and 3 in 50 ohm
VS1 s1 0 DC 0 SIN(0 0 2e9)
RS1 s1 p1 50
RL2 p2 0 50
RL3 p3 0 50

* Step the available input power, one transient of 24 periods each, the last 9 kept
.control
set num_threads=1
set filetype=ascii
set appendwrite
foreach power -25 -22 -19 -16 -13 -10 -7 -4 -1 2 5 8
  let amplitude = sqrt(0.4 * 10^($power / 10))
  alter @vs1[sin] = [ 0 $&amplitude 2e9 ]
  tran 5p 12n 7.5n 5p
  write p1db.raw v(s1) v(p2)
end
.endc
.end
