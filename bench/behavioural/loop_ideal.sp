* athryn loop on behavioural blocks, tt, N = 16
.param vdd=0.7 vcm={vdd/2}
.param fvcm=6.4e9 kvi=2e9 kvp=3e9 nfb=16
.param iint={16*1.2u} iprop={17*8u}
.param tref=2.5n tstep=625p

vdd vdd 0 {vdd}

* reference, 625 ps late against the preset phase
vref ref 0 pulse(0 {vdd} {tstep} 10p 10p {tref/2-10p} {tref})

* ring and dividers: phase of fb in cycles
bph 0 ph i = (fvcm + kvi*(v(vint)-vcm) + kvp*(v(vprop)-vcm))/nfb
cph ph 0 1
bfb fb 0 v = {vdd/2}*(1 + tanh(40*sin(6.283185307*v(ph))))

* pfd
aref [ref fb] [refd fbd] adc
.model adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
aup one refd null reset up upn dff
adn one fbd null reset dn dnn dff
.model dff d_dff(clk_delay=5e-12 set_delay=5e-12 reset_delay=5e-12 rise_delay=5e-12 fall_delay=5e-12)
aone one pullup
.model pullup d_pullup
arst [up dn] reset andgate
.model andgate d_and(rise_delay=40e-12 fall_delay=5e-12)
abridge [up dn] [upa dna] dac
.model dac dac_bridge(out_low=0 out_high={vdd} t_rise=5e-12 t_fall=5e-12)

* pumps and filter
bint 0 vint i = {iint}*(v(upa)-v(dna))/{vdd}
bprop 0 vprop i = {iprop}*(v(upa)-v(dna))/{vdd}
ci vint 0 10p
r vprop vcmn 1.5k
cp vprop 0 0.8p
vvcm vcmn 0 {vcm}

.ic v(ph)=0 v(vint)={vcm} v(vprop)={vcm}
.tran 2p 1.2u uic
.control
set numdgt=12
run
set wr_singlescale
set wr_vecnames
wrdata loop_ideal.data v(ref) v(fb) v(vint) v(vprop)
.endc
.end
