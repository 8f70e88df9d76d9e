* tester supplies and pins

* supplies through ammeters
Vsup sup 0 DC {vdd} PWL(0 0 {tramp} {vdd})
Vmdd sup vdd 0
Vmddo sup vddo 0

* reference current from its own rail
Vrefsup refsup 0 DC {vdd} PWL(0 0 {tramp} {vdd})
Iref refsup iref DC 10u PWL(0 0 {tramp} 10u)

* load return
Vlr vlr 0 1.0

* mode pins
Vpd pdsrc 0 DC {pdlevel*vdd} PWL(0 0 {tramp} {pdlevel*vdd})
Rpd pdsrc pd 1k
Viqmon iqmonsrc 0 0
Riqmon iqmonsrc iqmon 1k
Vvgmon vgmonsrc 0 0
Rvgmon vgmonsrc vgmon 1k

* tester lines
Vatest atest 0 1.0
Ctbusp tbus_p 0 100p
Rtbusp tbus_p 0 10meg
Ctbusn tbus_n 0 100p
Rtbusn tbus_n 0 10meg

* chopper clock
* It runs when a run sets chop=1, and is otherwise held low, or high with chclkhigh=1.
.param chop=0 chclkhigh=0 fchop=2meg duty=0.5
Vchclk chclksrc 0 PULSE({(1-chop)*chclkhigh*vdd} {max(chop,chclkhigh)*vdd} {0.25/fchop} 2n 2n
+ {duty/fchop-2n} {1/fchop})
Rchclk chclksrc chclk 1k
