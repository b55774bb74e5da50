* Initial conditions of a whole-modulator run (review R4: no power-up in these benches; the startup
* bench covers it): integrator outputs at VOCM, summing nodes at VCM, each OTA's CMFB node near its
* steady-state value (the OTA's VBN, ~0.34 V at tt, from the loop1 bench's operating point).
.ic v(xdut.x1p)=0.6 v(xdut.x1n)=0.6 v(xdut.x2p)=0.6 v(xdut.x2n)=0.6
.ic v(xdut.xi1.vgp)=0.3 v(xdut.xi1.vgn)=0.3 v(xdut.xi2.vgp)=0.3 v(xdut.xi2.vgn)=0.3
.ic v(xdut.xi1.cm)=0.34 v(xdut.xi2.cm)=0.34
