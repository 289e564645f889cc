* one nfet_01v8 bin whose vth0 is not a number
.option scale=1.0u

.subckt laveff__nfet_01v8 d g s b l=1 w=1 ad=0 as=0 pd=0 ps=0
m0 d g s b laveff__nfet_01v8__model w={w} l={l} ad={ad} as={as} pd={max(pd, w)} ps={max(ps, w)}
.ends laveff__nfet_01v8

.model laveff__nfet_01v8__model.1 nmos
+ level=8 version=3.3.0 lmin=1.5e-07 lmax=1e-06
+ wmin=4.2e-07 wmax=2e-06 nch=3e+17 xj=1.5e-07
+ tox=4.1e-09 tnom=25 vth0=nan k1=0.53
+ u0=0.025 vsat=1.2e+05 js=0 jsw=0
