* Clock from the chip, 1 MHz from 2.5 us with 5 ns edges, through 1 kohm. It is written out every 0.2 ns
* through each edge and 0.4 ns past it, one period repeated, because ngspice stopped with a timestep too
* small at one edge or another of the kit's flops when it could step over an edge (see the design failure
* notes). The points only bound the step there; the waveform is the 5 ns trapezoid.
Vclk clk_source 0 pwl(
+ 0.0000u 0 2.4995u 0 2.4997u 0 2.4999u 0 2.5001u {0.02*vddd} 2.5003u {0.06*vddd}
+ 2.5005u {0.1*vddd} 2.5007u {0.14*vddd} 2.5009u {0.18*vddd} 2.5011u {0.22*vddd} 2.5013u {0.26*vddd} 2.5015u {0.3*vddd}
+ 2.5017u {0.34*vddd} 2.5019u {0.38*vddd} 2.5021u {0.42*vddd} 2.5023u {0.46*vddd} 2.5025u {0.5*vddd} 2.5027u {0.54*vddd}
+ 2.5029u {0.58*vddd} 2.5031u {0.62*vddd} 2.5033u {0.66*vddd} 2.5035u {0.7*vddd} 2.5037u {0.74*vddd} 2.5039u {0.78*vddd}
+ 2.5041u {0.82*vddd} 2.5043u {0.86*vddd} 2.5045u {0.9*vddd} 2.5047u {0.94*vddd} 2.5049u {0.98*vddd} 2.5051u {vddd}
+ 2.5053u {vddd} 2.5055u {vddd} 2.9995u {vddd} 2.9997u {vddd} 2.9999u {vddd} 3.0001u {0.98*vddd}
+ 3.0003u {0.94*vddd} 3.0005u {0.9*vddd} 3.0007u {0.86*vddd} 3.0009u {0.82*vddd} 3.0011u {0.78*vddd} 3.0013u {0.74*vddd}
+ 3.0015u {0.7*vddd} 3.0017u {0.66*vddd} 3.0019u {0.62*vddd} 3.0021u {0.58*vddd} 3.0023u {0.54*vddd} 3.0025u {0.5*vddd}
+ 3.0027u {0.46*vddd} 3.0029u {0.42*vddd} 3.0031u {0.38*vddd} 3.0033u {0.34*vddd} 3.0035u {0.3*vddd} 3.0037u {0.26*vddd}
+ 3.0039u {0.22*vddd} 3.0041u {0.18*vddd} 3.0043u {0.14*vddd} 3.0045u {0.1*vddd} 3.0047u {0.06*vddd} 3.0049u {0.02*vddd}
+ 3.0051u 0 3.0053u 0 3.0055u 0 3.4995u 0)
+ r=2.4995u
Rclk clk_source clk 1k
