.include ../build/xschem/switch_driver.spice
.include ../build/xschem/range_latch.spice

.subckt driver_bank clk rst_n range hold vgoff sum dump rng rng_b avdd dvdd dvss avss on0 off0 rep
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 therm31 therm32 therm33 therm34 therm35 therm36 therm37 therm38 therm39 therm40 therm41 therm42 therm43 therm44 therm45 therm46 therm47 therm48 therm49 therm50 therm51 therm52 therm53 therm54 therm55 therm56 therm57 therm58 therm59 therm60 therm61 therm62
+ tail0 tail1 tail2 tail3 tail4 tail5 tail6 tail7 tail8 tail9 tail10 tail11 tail12 tail13 tail14 tail15 tail16 tail17 tail18 tail19 tail20 tail21 tail22 tail23 tail24 tail25 tail26 tail27 tail28 tail29 tail30 tail31 tail32 tail33 tail34 tail35 tail36 tail37 tail38 tail39 tail40 tail41 tail42 tail43 tail44 tail45 tail46 tail47 tail48 tail49 tail50 tail51 tail52 tail53 tail54 tail55 tail56 tail57 tail58 tail59 tail60 tail61 tail62

* CLOCK BUFFER
* Two inverters give the registers their shared phases, ckb first and ck one stage
* later, each driving 64 transmission-gate devices of 0.3 um and 64 of 0.6 um through
* the estimated clock wire; at tt their 10 to 90 % edges are 0.15 ns (ck) and 0.18 ns
* (ckb) from a 0.3 ns edge at the CLK pin, which sees the first inverter's 18 um of
* 0.13 um channel.
xclk1p ckb clk dvdd dvdd sg13_lv_pmos w=12u l=0.13u ng=6 m=1
xclk1n ckb clk dvss dvss sg13_lv_nmos w=6u l=0.13u ng=3 m=1
xclk2p ck ckb dvdd dvdd sg13_lv_pmos w=12u l=0.13u ng=6 m=1
xclk2n ck ckb dvss dvss sg13_lv_nmos w=6u l=0.13u ng=3 m=1

* WIRE LOAD ESTIMATES
* Both phases run along the 64 registers, about 400 um of Metal1 at 0.25 fF/um each;
* estimates, not extracted.
xcw_ck ck dvss cparasitic c=100f
xcw_ckb ckb dvss cparasitic c=100f

* RANGE REGISTER
xrng range ck ckb rst_n hold rng rng_b avdd dvdd dvss avss range_latch

* SWITCH DRIVERS
* The gates of driver 0 are low on the SUM side exactly at code 0; the output stage
* switches its booster to the replica with them, and unit 0 dumps through the replica.
xdrv0 therm0 ck ckb rst_n hold vgoff tail0 sum rep avdd dvdd dvss avss on0 off0 switch_driver
xdrv1 therm1 ck ckb rst_n hold vgoff tail1 sum dump avdd dvdd dvss avss gon1 goff1 switch_driver
xdrv2 therm2 ck ckb rst_n hold vgoff tail2 sum dump avdd dvdd dvss avss gon2 goff2 switch_driver
xdrv3 therm3 ck ckb rst_n hold vgoff tail3 sum dump avdd dvdd dvss avss gon3 goff3 switch_driver
xdrv4 therm4 ck ckb rst_n hold vgoff tail4 sum dump avdd dvdd dvss avss gon4 goff4 switch_driver
xdrv5 therm5 ck ckb rst_n hold vgoff tail5 sum dump avdd dvdd dvss avss gon5 goff5 switch_driver
xdrv6 therm6 ck ckb rst_n hold vgoff tail6 sum dump avdd dvdd dvss avss gon6 goff6 switch_driver
xdrv7 therm7 ck ckb rst_n hold vgoff tail7 sum dump avdd dvdd dvss avss gon7 goff7 switch_driver
xdrv8 therm8 ck ckb rst_n hold vgoff tail8 sum dump avdd dvdd dvss avss gon8 goff8 switch_driver
xdrv9 therm9 ck ckb rst_n hold vgoff tail9 sum dump avdd dvdd dvss avss gon9 goff9 switch_driver
xdrv10 therm10 ck ckb rst_n hold vgoff tail10 sum dump avdd dvdd dvss avss gon10 goff10 switch_driver
xdrv11 therm11 ck ckb rst_n hold vgoff tail11 sum dump avdd dvdd dvss avss gon11 goff11 switch_driver
xdrv12 therm12 ck ckb rst_n hold vgoff tail12 sum dump avdd dvdd dvss avss gon12 goff12 switch_driver
xdrv13 therm13 ck ckb rst_n hold vgoff tail13 sum dump avdd dvdd dvss avss gon13 goff13 switch_driver
xdrv14 therm14 ck ckb rst_n hold vgoff tail14 sum dump avdd dvdd dvss avss gon14 goff14 switch_driver
xdrv15 therm15 ck ckb rst_n hold vgoff tail15 sum dump avdd dvdd dvss avss gon15 goff15 switch_driver
xdrv16 therm16 ck ckb rst_n hold vgoff tail16 sum dump avdd dvdd dvss avss gon16 goff16 switch_driver
xdrv17 therm17 ck ckb rst_n hold vgoff tail17 sum dump avdd dvdd dvss avss gon17 goff17 switch_driver
xdrv18 therm18 ck ckb rst_n hold vgoff tail18 sum dump avdd dvdd dvss avss gon18 goff18 switch_driver
xdrv19 therm19 ck ckb rst_n hold vgoff tail19 sum dump avdd dvdd dvss avss gon19 goff19 switch_driver
xdrv20 therm20 ck ckb rst_n hold vgoff tail20 sum dump avdd dvdd dvss avss gon20 goff20 switch_driver
xdrv21 therm21 ck ckb rst_n hold vgoff tail21 sum dump avdd dvdd dvss avss gon21 goff21 switch_driver
xdrv22 therm22 ck ckb rst_n hold vgoff tail22 sum dump avdd dvdd dvss avss gon22 goff22 switch_driver
xdrv23 therm23 ck ckb rst_n hold vgoff tail23 sum dump avdd dvdd dvss avss gon23 goff23 switch_driver
xdrv24 therm24 ck ckb rst_n hold vgoff tail24 sum dump avdd dvdd dvss avss gon24 goff24 switch_driver
xdrv25 therm25 ck ckb rst_n hold vgoff tail25 sum dump avdd dvdd dvss avss gon25 goff25 switch_driver
xdrv26 therm26 ck ckb rst_n hold vgoff tail26 sum dump avdd dvdd dvss avss gon26 goff26 switch_driver
xdrv27 therm27 ck ckb rst_n hold vgoff tail27 sum dump avdd dvdd dvss avss gon27 goff27 switch_driver
xdrv28 therm28 ck ckb rst_n hold vgoff tail28 sum dump avdd dvdd dvss avss gon28 goff28 switch_driver
xdrv29 therm29 ck ckb rst_n hold vgoff tail29 sum dump avdd dvdd dvss avss gon29 goff29 switch_driver
xdrv30 therm30 ck ckb rst_n hold vgoff tail30 sum dump avdd dvdd dvss avss gon30 goff30 switch_driver
xdrv31 therm31 ck ckb rst_n hold vgoff tail31 sum dump avdd dvdd dvss avss gon31 goff31 switch_driver
xdrv32 therm32 ck ckb rst_n hold vgoff tail32 sum dump avdd dvdd dvss avss gon32 goff32 switch_driver
xdrv33 therm33 ck ckb rst_n hold vgoff tail33 sum dump avdd dvdd dvss avss gon33 goff33 switch_driver
xdrv34 therm34 ck ckb rst_n hold vgoff tail34 sum dump avdd dvdd dvss avss gon34 goff34 switch_driver
xdrv35 therm35 ck ckb rst_n hold vgoff tail35 sum dump avdd dvdd dvss avss gon35 goff35 switch_driver
xdrv36 therm36 ck ckb rst_n hold vgoff tail36 sum dump avdd dvdd dvss avss gon36 goff36 switch_driver
xdrv37 therm37 ck ckb rst_n hold vgoff tail37 sum dump avdd dvdd dvss avss gon37 goff37 switch_driver
xdrv38 therm38 ck ckb rst_n hold vgoff tail38 sum dump avdd dvdd dvss avss gon38 goff38 switch_driver
xdrv39 therm39 ck ckb rst_n hold vgoff tail39 sum dump avdd dvdd dvss avss gon39 goff39 switch_driver
xdrv40 therm40 ck ckb rst_n hold vgoff tail40 sum dump avdd dvdd dvss avss gon40 goff40 switch_driver
xdrv41 therm41 ck ckb rst_n hold vgoff tail41 sum dump avdd dvdd dvss avss gon41 goff41 switch_driver
xdrv42 therm42 ck ckb rst_n hold vgoff tail42 sum dump avdd dvdd dvss avss gon42 goff42 switch_driver
xdrv43 therm43 ck ckb rst_n hold vgoff tail43 sum dump avdd dvdd dvss avss gon43 goff43 switch_driver
xdrv44 therm44 ck ckb rst_n hold vgoff tail44 sum dump avdd dvdd dvss avss gon44 goff44 switch_driver
xdrv45 therm45 ck ckb rst_n hold vgoff tail45 sum dump avdd dvdd dvss avss gon45 goff45 switch_driver
xdrv46 therm46 ck ckb rst_n hold vgoff tail46 sum dump avdd dvdd dvss avss gon46 goff46 switch_driver
xdrv47 therm47 ck ckb rst_n hold vgoff tail47 sum dump avdd dvdd dvss avss gon47 goff47 switch_driver
xdrv48 therm48 ck ckb rst_n hold vgoff tail48 sum dump avdd dvdd dvss avss gon48 goff48 switch_driver
xdrv49 therm49 ck ckb rst_n hold vgoff tail49 sum dump avdd dvdd dvss avss gon49 goff49 switch_driver
xdrv50 therm50 ck ckb rst_n hold vgoff tail50 sum dump avdd dvdd dvss avss gon50 goff50 switch_driver
xdrv51 therm51 ck ckb rst_n hold vgoff tail51 sum dump avdd dvdd dvss avss gon51 goff51 switch_driver
xdrv52 therm52 ck ckb rst_n hold vgoff tail52 sum dump avdd dvdd dvss avss gon52 goff52 switch_driver
xdrv53 therm53 ck ckb rst_n hold vgoff tail53 sum dump avdd dvdd dvss avss gon53 goff53 switch_driver
xdrv54 therm54 ck ckb rst_n hold vgoff tail54 sum dump avdd dvdd dvss avss gon54 goff54 switch_driver
xdrv55 therm55 ck ckb rst_n hold vgoff tail55 sum dump avdd dvdd dvss avss gon55 goff55 switch_driver
xdrv56 therm56 ck ckb rst_n hold vgoff tail56 sum dump avdd dvdd dvss avss gon56 goff56 switch_driver
xdrv57 therm57 ck ckb rst_n hold vgoff tail57 sum dump avdd dvdd dvss avss gon57 goff57 switch_driver
xdrv58 therm58 ck ckb rst_n hold vgoff tail58 sum dump avdd dvdd dvss avss gon58 goff58 switch_driver
xdrv59 therm59 ck ckb rst_n hold vgoff tail59 sum dump avdd dvdd dvss avss gon59 goff59 switch_driver
xdrv60 therm60 ck ckb rst_n hold vgoff tail60 sum dump avdd dvdd dvss avss gon60 goff60 switch_driver
xdrv61 therm61 ck ckb rst_n hold vgoff tail61 sum dump avdd dvdd dvss avss gon61 goff61 switch_driver
xdrv62 therm62 ck ckb rst_n hold vgoff tail62 sum dump avdd dvdd dvss avss gon62 goff62 switch_driver
.ends driver_bank
