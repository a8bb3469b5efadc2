Quavel behavioural loop at N = 18
* ============================================================================
* loop_behavioural.sp : whole PLL loop in behavioural form
* ============================================================================

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param vdd    = 0.7
.param fref   = 250meg
.param ratio  = 18
.param f0     = 4.5g
.param kvco   = -6g
.param v0     = 0.45
.param icp    = 45u
.param foff   = 2meg
.param tref   = 1n
.param tdiv   = 40p
.param tph    = 0
.param vstart = {v0 + foff/kvco}
.param fstart = {f0 + foff}

* The first div edge is placed on the first reference edge plus tph, so the
* run starts with only the frequency offset
.param phstart = {-(tref + 5p - tdiv + tph)*fstart}

* ----------------------------------------------------------------------------
* Reference, 10 ps edges
* ----------------------------------------------------------------------------
Vref refa 0 PULSE(0 {vdd} {tref} 10p 10p {0.5/fref - 10p} {1/fref})

* ----------------------------------------------------------------------------
* VCO as a phase integrator (v(phase) in cycles)
* ----------------------------------------------------------------------------
* Phase is held on 1 pF so the integrating current stays in the milliamp range
Bvco  0 phase I = 1p*(f0 + kvco*(v(vctl) - v0))
Cvco  phase 0 1p

* ----------------------------------------------------------------------------
* Divide by 18 from the phase
* ----------------------------------------------------------------------------
* Rising edge at every multiple of ratio cycles, about 14 ps wide at 4.5 GHz
Bdiv  diva 0 V = {vdd/2}*(1 + tanh(100*sin(2*pi*v(phase)/{ratio})))

* ----------------------------------------------------------------------------
* Logic domain
* ----------------------------------------------------------------------------
Aref  [refa diva] [refd divraw] adc
Adiv  divraw divd divbuf
Ahigh one pullup

* Tristate PFD
* Every XSPICE delay below is set, because each defaults to 1 ns. The reset
* path (30 ps gate, 10 ps flop reset) keeps both pulses at 40 ps or more.
Aup   one refd null reset up   upn dff
Adn   one divd null reset dn   dnn dff
Arst  [up dn] reset and2

Amon  [up dn refd divd] [upa dna refm divm] dac

.model adc    adc_bridge(in_low={0.5*vdd - 1m} in_high={0.5*vdd + 1m} rise_delay=1p fall_delay=1p)
.model divbuf d_buffer(rise_delay={tdiv} fall_delay={tdiv})
.model pullup d_pullup(load=1e-15)
.model dff    d_dff(clk_delay=15p set_delay=15p reset_delay=10p rise_delay=1p fall_delay=1p ic=0)
.model and2   d_and(rise_delay=30p fall_delay=30p)
.model dac    dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p)

* ----------------------------------------------------------------------------
* Charge pump (up sinks, dn sources)
* ----------------------------------------------------------------------------
Bcp   vctl 0 I = {icp}*(v(upa) - v(dna))/{vdd}

* ----------------------------------------------------------------------------
* Loop filter
* ----------------------------------------------------------------------------
R1    vctl zero 2.0k
C1    zero 0    100p
C2    vctl 0    2.5p

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.ic v(vctl)={vstart} v(zero)={vstart} v(phase)={phstart}
.option method=trap reltol=1e-5
.tran 0.25p 400n 0 0.25p uic

* ----------------------------------------------------------------------------
* Results
* ----------------------------------------------------------------------------
* Reference edges 96 to 100 are the last five whole cycles before 400 ns
.meas tran vctl_final AVG  v(vctl) FROM=396n TO=400n
.meas tran zero_final FIND v(zero) AT=400n
.meas tran up_width   TRIG v(upa) VAL={vdd/2} RISE=100 TARG v(upa) VAL={vdd/2} FALL=100
.meas tran dn_width   TRIG v(dna) VAL={vdd/2} RISE=100 TARG v(dna) VAL={vdd/2} FALL=100
.meas tran pe96  TRIG v(refm) VAL={vdd/2} RISE=96  TARG v(divm) VAL={vdd/2} RISE=96
.meas tran pe97  TRIG v(refm) VAL={vdd/2} RISE=97  TARG v(divm) VAL={vdd/2} RISE=97
.meas tran pe98  TRIG v(refm) VAL={vdd/2} RISE=98  TARG v(divm) VAL={vdd/2} RISE=98
.meas tran pe99  TRIG v(refm) VAL={vdd/2} RISE=99  TARG v(divm) VAL={vdd/2} RISE=99
.meas tran pe100 TRIG v(refm) VAL={vdd/2} RISE=100 TARG v(divm) VAL={vdd/2} RISE=100
.meas tran phase_error_max param='max(max(max(abs(pe96), abs(pe97)), max(abs(pe98), abs(pe99))), abs(pe100))'

.end
