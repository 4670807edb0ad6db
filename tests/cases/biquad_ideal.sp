* ideal gm-C biquad, f0 = 10 MHz and Q = 1, for the wrdata layout tests
* ----------------------------------------------------------------------------
* biquad_ideal.sp    behavioural biquad writing biquad_ideal_*.txt
* ----------------------------------------------------------------------------
.option num_threads=1
.param pi=3.14159265358979 cap=1p gm={2*pi*10meg*cap} k=1
.param rin=1k cin={1/(2*pi*30meg*rin)}

* Input with a 30 MHz pole
iin 0 nin dc 0 ac 1
rin nin 0 {rin}
cin nin 0 {cin}

* Two-integrator loop
c1  v1 0 {cap}
c2  v2 0 {cap}
gin 0  v1 nin 0 {1/rin}
gq  v1 0  v1  0 {k*gm}
gfb v1 0  v2  0 {gm}
gi  0  v2 v1  0 {gm}

* Output currents into zero-volt sensors
glp  0 olp v2  0 {gm}
gbp  0 obp v1  0 {k*gm}
ghp1 0 ohp nin 0 {1/rin}
ghp2 ohp 0 v1  0 {k*gm}
ghp3 ohp 0 v2  0 {gm}
gbs1 0 obs nin 0 {1/rin}
gbs2 obs 0 v1  0 {k*gm}
gap1 0 oap nin 0 {1/rin}
gap2 oap 0 v1  0 {2*k*gm}
gpin 0 opin nin 0 {1/rin}
vlp olp 0 0
vbp obp 0 0
vhp ohp 0 0
vbs obs 0 0
vap oap 0 0
vpin opin 0 0

.control
ac dec 20 1meg 100meg
wrdata biquad_ideal_ac.txt i(vlp) i(vbp) i(vhp) i(vbs) i(vap) i(vpin)
.endc
.end
