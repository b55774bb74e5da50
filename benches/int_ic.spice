* Initial conditions of the integrator benches, as benches/sdm_ic.spice for the whole modulator.
.ic v(x1p)=0.6 v(x1n)=0.6 v(x2p)=0.6 v(x2n)=0.6
.ic v(xi1.vgp)=0.3 v(xi1.vgn)=0.3 v(xi2.vgp)=0.3 v(xi2.vgn)=0.3
.ic v(xi1.cm)=0.34 v(xi2.cm)=0.34
