* A test input for gapcap.kitmodels (tests/test_kitmodels.py): a model file shaped like the kit's
* models_fet.spice, small. tfet carries four binned cards (two length bins x two width bins),
* unused_fet is instanced nowhere, outer_fet instances inner_fet, and a global .param sits outside
* every subcircuit. The cards are read, never simulated (tests/test_kitmodels.py runs ngspice on
* the kit's own file).
.param tfile_global=1
.subckt tfet d g s b mult=1
.param l=1 w=1 nf=1
Mtfet d g s b tmod l={l} w={w} nf={nf}
.model tmod.1 nmos level=1
+ lmin=1.5e-7 lmax=5e-7 wmin=4.2e-7 wmax=1e-6 vto=0.41
.model tmod.2 nmos level=1
+ lmin=1.5e-7 lmax=5e-7 wmin=1e-6 wmax=1e-5 vto=0.42
.model tmod.3 nmos level=1
+ lmin=5e-7 lmax=2e-6 wmin=4.2e-7 wmax=1e-6 vto=0.43
.model tmod.4 nmos level=1
+ lmin=5e-7 lmax=2e-6 wmin=1e-6 wmax=1e-5 vto=0.44
.ends tfet
.subckt unused_fet d g s b
.param l=1 w=1
Munused d g s b umod l={l} w={w}
.model umod.1 nmos level=1
+ lmin=1e-7 lmax=1e-5 wmin=1e-7 wmax=1e-4
.ends unused_fet
.subckt inner_fet d g s b
.param l=1 w=1
Minner d g s b imod l={l} w={w}
.model imod.1 nmos level=1
+ lmin=1e-7 lmax=1e-5 wmin=1e-7 wmax=1e-4
.ends inner_fet
.subckt outer_fet d g s b
xin d g s b inner_fet l=0.15 w=0.42
.ends outer_fet
