* starting guesses for the operating point of a bench around static_core (instance
* xcore, integrator nodes s and v at the top level), which otherwise needs source
* stepping
.nodeset v(xcore.vcm)={0.55*vdd} v(xcore.vbp)={vdd-0.68} v(xcore.vbn)=0.54
+ v(inp)={0.55*vdd} v(inn)={0.55*vdd} v(s1p)={0.55*vdd} v(s1n)={0.55*vdd} v(v1p)={0.55*vdd} v(v1n)={0.55*vdd}
+ v(s2p)={0.55*vdd} v(s2n)={0.55*vdd} v(v2p)={0.55*vdd} v(v2n)={0.55*vdd}
