* -----------------------------------------------------------------------------
* dc_start.sp
* Operating-point start for decks without a transient
* -----------------------------------------------------------------------------
* Included after fixture.sp by the decks whose analyses are operating points,
* AC and noise runs only (codes, offset, noise).
*
* From ngspice's own starting point Newton's method does not converge on the
* whole filter, so every operating point fell back to gmin stepping: about 400
* iterations, 0.6 s of each AC run. Started from the node sets below (outputs
* and first integrators at VCM, each cell's CMFB line a PMOS gate-source drop
* below VDD, 0.83 to 1.05 V over the corners, the tail mirror gates near
* 0.70 V, 0.62 to 0.70 V over the corners), it converges in about 20
* iterations at 33 of the 36 corner points of the codes bench, and falls back
* to gmin stepping as before at the other three.
*
* Newton's method stops once its step is inside ngspice's tolerances, and from
* these node sets, with the default tolerances (reltol 1e-3), it stopped
* 150 uV off on the bias lines at tt, 27 C and 1.62 V, which moved the code 0
* cutoff by 0.14%. The tolerances below make it go on to the operating point
* that gmin stepping reaches, within 25 nV on the CMFB and bias lines at all
* 36 points, for about 3 more iterations. They would slow a transient's time
* steps, so the decks with a transient keep the defaults and no node set.
*
* Quirk: the names below are the macro's inner nets (the first integrator
* v1p and v1n and the bias lines ib1 to ib4 inside xcore, the CMFB lines lg1 to
* lg4), so a netlist that renames them needs them renamed here.
.nodeset v(outp)=0.9 v(outn)=0.9 v(xdut.xcore.v1p)=0.9 v(xdut.xcore.v1n)=0.9
+ v(xdut.lg1)={vdd-0.94} v(xdut.lg2)={vdd-0.94} v(xdut.lg3)={vdd-0.94} v(xdut.lg4)={vdd-0.94}
+ v(xdut.xcore.ib1)=0.70 v(xdut.xcore.ib2)=0.70 v(xdut.xcore.ib3)=0.70 v(xdut.xcore.ib4)=0.70
.option reltol=1e-6 vntol=1e-9 abstol=1e-14
