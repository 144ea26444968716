* typed out by spice/bias.py; edit the script, not this file
.subckt bias iref trim0 trim1 trim2 trim3 trim4 trim5 qtrim0 qtrim1 qtrim2 qtrim3 ib1 ibd ib2 ibuf vref vref2 vdd vss

* each mirror's lvt cascode shares its unit devices' gate, on the diode side too, so the units'
* drains sit at the same fixed voltage on both sides and none follows vdd

* reference
xref1 refbase iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference unit 2/8, 62.5 na
xref2 refbase iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference unit
xref3 refbase iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference unit
xref4 refbase iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference unit
xref5 refbase iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference unit
xref6 refbase iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference unit
xref7 refbase iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference unit
xref8 refbase iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference unit
xref9 refbase iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference unit
xref10 refbase iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference unit
xref11 refbase iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference unit
xref12 refbase iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference unit
xref13 refbase iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference unit
xref14 refbase iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference unit
xref15 refbase iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference unit
xref16 refbase iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference unit
xrefc iref iref refbase vss sky130_fd_pr__nfet_01v8_lvt w=128 l=1 nf=7 ad=21.21 as=21.21 pd=148.6 ps=148.6 $ lvt, 8/1 per unit holds the units' drains at 0.16 to 0.2 v

* fixed outputs
xfixedn1 fixedbase iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference unit, two give 125 na
xfixedn2 fixedbase iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference unit, two give 125 na
xfixednc fixed iref fixedbase vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same density as xrefc
xfixedp fixedtop fixed vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ pfet unit 6/6, 36 um2 for matching
xfixedpc fixed fixed fixedtop vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lvt, holds the unit's drain 0.4 to 0.6 v below vdd
xibd1 ibdtop fixed vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ pfet unit, four give 0.5 ua
xibd2 ibdtop fixed vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ pfet unit, four give 0.5 ua
xibd3 ibdtop fixed vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ pfet unit, four give 0.5 ua
xibd4 ibdtop fixed vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ pfet unit, four give 0.5 ua
xibdc ibd fixed ibdtop vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ same density as xfixedpc
xibuf1 ibuftop fixed vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ pfet unit, eight give 1 ua
xibuf2 ibuftop fixed vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ pfet unit, eight give 1 ua
xibuf3 ibuftop fixed vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ pfet unit, eight give 1 ua
xibuf4 ibuftop fixed vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ pfet unit, eight give 1 ua
xibuf5 ibuftop fixed vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ pfet unit, eight give 1 ua
xibuf6 ibuftop fixed vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ pfet unit, eight give 1 ua
xibuf7 ibuftop fixed vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ pfet unit, eight give 1 ua
xibuf8 ibuftop fixed vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ pfet unit, eight give 1 ua
xibufc ibuf fixed ibuftop vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=3 ad=9.28 as=9.28 pd=65.16 ps=65.16 $ same density as xfixedpc

* trim inputs, shared by both dacs
xdump0 dump0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xdumpp0 dump0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xsteer0 steer0 dump0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xsteerp0 steer0 dump0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xdump1 dump1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xdumpp1 dump1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xsteer1 steer1 dump1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xsteerp1 steer1 dump1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xdump2 dump2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xdumpp2 dump2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xsteer2 steer2 dump2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xsteerp2 steer2 dump2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xdump3 dump3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xdumpp3 dump3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xsteer3 steer3 dump3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xsteerp3 steer3 dump3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xdump4 dump4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xdumpp4 dump4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xsteer4 steer4 dump4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xsteerp4 steer4 dump4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xdump5 dump5 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xdumpp5 dump5 trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xsteer5 steer5 dump5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xsteerp5 steer5 dump5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static

* first dac: its unit current
xdividen dividebase iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference unit, 62.5 na
xdividenc divide iref dividebase vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same density as xrefc
xdividep1 dividetop divide vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ mirror unit, 15.6 na each
xdividep2 dividetop divide vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ mirror unit, 15.6 na each
xdividep3 dividetop divide vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ mirror unit, 15.6 na each
xdividep4 dividetop divide vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ mirror unit, 15.6 na each
xdividepc divide divide dividetop vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ same density as xfixedpc
* the bank takes 1/fixed_units of the reference units' current a unit, so this width sets n1
xsourcea1 sourceatop divide vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ share of the bank current
xsourcea2 sourceatop divide vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ share of the bank current
xsourcea3 sourceatop divide vdd vdd sky130_fd_pr__pfet_01v8 w=10.517 l=12 ad=3.05 as=3.05 pd=21.61 ps=21.61 $ share of the bank current
xsourceac busa divide sourceatop vdd sky130_fd_pr__pfet_01v8_lvt w=17.26 l=2 ad=5.005 as=5.005 pd=35.1 ps=35.1 $ same density as xdividepc
xbanka1 bankabase busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bank unit, 32 keep the bus time constant near 15 us
xbanka2 bankabase busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bank unit
xbanka3 bankabase busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bank unit
xbanka4 bankabase busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bank unit
xbanka5 bankabase busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bank unit
xbanka6 bankabase busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bank unit
xbanka7 bankabase busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bank unit
xbanka8 bankabase busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bank unit
xbanka9 bankabase busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bank unit
xbanka10 bankabase busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bank unit
xbanka11 bankabase busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bank unit
xbanka12 bankabase busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bank unit
xbanka13 bankabase busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bank unit
xbanka14 bankabase busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bank unit
xbanka15 bankabase busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bank unit
xbanka16 bankabase busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bank unit
xbanka17 bankabase busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bank unit
xbanka18 bankabase busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bank unit
xbanka19 bankabase busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bank unit
xbanka20 bankabase busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bank unit
xbanka21 bankabase busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bank unit
xbanka22 bankabase busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bank unit
xbanka23 bankabase busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bank unit
xbanka24 bankabase busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bank unit
xbanka25 bankabase busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bank unit
xbanka26 bankabase busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bank unit
xbanka27 bankabase busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bank unit
xbanka28 bankabase busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bank unit
xbanka29 bankabase busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bank unit
xbanka30 bankabase busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bank unit
xbanka31 bankabase busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bank unit
xbanka32 bankabase busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bank unit
xbankac busa busa bankabase vss sky130_fd_pr__nfet_01v8_lvt w=128 l=1 nf=7 ad=21.21 as=21.21 pd=148.6 ps=148.6 $ lvt, 4/1 per unit holds the units near 0.12 v, above 4 ut
* the bus carries about 16 pf, so it is kicked up until it is some 60 mv short of its level
xkickpa kicka divide vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 6 na pull-up
xsensea kicka busa vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ w/l 80, holds the kick's gate near 5 mv once the bus is up
xkicka vdd kicka busa vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off with its gate near 0 v once the bus is up

* first dac
xfixeda1 daca iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference unit, the fixed part n1
xfixeda2 daca iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference unit, the fixed part n1
xfixeda3 daca iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference unit, the fixed part n1
xfixeda4 daca iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference unit, the fixed part n1
xbita0_1 cella0 busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit 4/12, 1.4 % current sigma at tt
xona0 daca steer0 cella0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch in triode, drop of a few mv
xoffa0 vdd dump0 cella0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xbita1_1 cella1 busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbita1_2 cella1 busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xona1 daca steer1 cella1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch in triode, drop of a few mv
xoffa1 vdd dump1 cella1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xbita2_1 cella2 busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbita2_2 cella2 busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbita2_3 cella2 busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbita2_4 cella2 busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xona2 daca steer2 cella2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch in triode, drop of a few mv
xoffa2 vdd dump2 cella2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xbita3_1 cella3 busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbita3_2 cella3 busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbita3_3 cella3 busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbita3_4 cella3 busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbita3_5 cella3 busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbita3_6 cella3 busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbita3_7 cella3 busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbita3_8 cella3 busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xona3 daca steer3 cella3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch in triode, drop of a few mv
xoffa3 vdd dump3 cella3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xbita4_1 cella4 busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbita4_2 cella4 busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbita4_3 cella4 busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbita4_4 cella4 busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbita4_5 cella4 busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbita4_6 cella4 busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbita4_7 cella4 busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbita4_8 cella4 busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbita4_9 cella4 busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbita4_10 cella4 busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbita4_11 cella4 busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbita4_12 cella4 busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbita4_13 cella4 busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbita4_14 cella4 busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbita4_15 cella4 busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbita4_16 cella4 busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xona4 daca steer4 cella4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch in triode, drop of a few mv
xoffa4 vdd dump4 cella4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xbita5_1 cella5 busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbita5_2 cella5 busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbita5_3 cella5 busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbita5_4 cella5 busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbita5_5 cella5 busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbita5_6 cella5 busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbita5_7 cella5 busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbita5_8 cella5 busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbita5_9 cella5 busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbita5_10 cella5 busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbita5_11 cella5 busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbita5_12 cella5 busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbita5_13 cella5 busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbita5_14 cella5 busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbita5_15 cella5 busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbita5_16 cella5 busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbita5_17 cella5 busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbita5_18 cella5 busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbita5_19 cella5 busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbita5_20 cella5 busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbita5_21 cella5 busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbita5_22 cella5 busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbita5_23 cella5 busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbita5_24 cella5 busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbita5_25 cella5 busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbita5_26 cella5 busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbita5_27 cella5 busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbita5_28 cella5 busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbita5_29 cella5 busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbita5_30 cella5 busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbita5_31 cella5 busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbita5_32 cella5 busa vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xona5 daca steer5 cella5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch in triode, drop of a few mv
xoffa5 vdd dump5 cella5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xdaca suma busa daca vss sky130_fd_pr__nfet_01v8_lvt w=836 l=1 nf=42 ad=121.2 as=127 pd=848.2 ps=888.6 $ same density as xbankac at code 31
xsuma1 sumatop suma vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror unit 6/6, small for a fast start
xsuma2 sumatop suma vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror unit 6/6, small for a fast start
xsuma3 sumatop suma vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror unit 6/6, small for a fast start
xsuma4 sumatop suma vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror unit 6/6, small for a fast start
xsuma5 sumatop suma vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror unit 6/6, small for a fast start
xsuma6 sumatop suma vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror unit 6/6, small for a fast start
xsuma7 sumatop suma vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror unit 6/6, small for a fast start
xsuma8 sumatop suma vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror unit 6/6, small for a fast start
xsuma9 sumatop suma vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror unit 6/6, small for a fast start
xsuma10 sumatop suma vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror unit 6/6, small for a fast start
xsuma11 sumatop suma vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror unit 6/6, small for a fast start
xsuma12 sumatop suma vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror unit 6/6, small for a fast start
xsuma13 sumatop suma vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror unit 6/6, small for a fast start
xsuma14 sumatop suma vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror unit 6/6, small for a fast start
xsuma15 sumatop suma vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror unit 6/6, small for a fast start
xsuma16 sumatop suma vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror unit 6/6, small for a fast start
xsumac suma suma sumatop vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=2 nf=5 ad=16.7 as=16.7 pd=116.9 ps=116.9 $ same density as xfixedpc

* second dac: bank and fixed part both follow the first dac
xsourceb1 sourcebtop suma vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ two units feed the bank
xsourceb2 sourcebtop suma vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ two units feed the bank
xsourcebc busb suma sourcebtop vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same density as xsumac
xbankb1 bankbbase busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bank unit, 32 keep the bus time constant near 15 us
xbankb2 bankbbase busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bank unit
xbankb3 bankbbase busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bank unit
xbankb4 bankbbase busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bank unit
xbankb5 bankbbase busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bank unit
xbankb6 bankbbase busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bank unit
xbankb7 bankbbase busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bank unit
xbankb8 bankbbase busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bank unit
xbankb9 bankbbase busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bank unit
xbankb10 bankbbase busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bank unit
xbankb11 bankbbase busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bank unit
xbankb12 bankbbase busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bank unit
xbankb13 bankbbase busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bank unit
xbankb14 bankbbase busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bank unit
xbankb15 bankbbase busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bank unit
xbankb16 bankbbase busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bank unit
xbankb17 bankbbase busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bank unit
xbankb18 bankbbase busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bank unit
xbankb19 bankbbase busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bank unit
xbankb20 bankbbase busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bank unit
xbankb21 bankbbase busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bank unit
xbankb22 bankbbase busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bank unit
xbankb23 bankbbase busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bank unit
xbankb24 bankbbase busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bank unit
xbankb25 bankbbase busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bank unit
xbankb26 bankbbase busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bank unit
xbankb27 bankbbase busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bank unit
xbankb28 bankbbase busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bank unit
xbankb29 bankbbase busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bank unit
xbankb30 bankbbase busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bank unit
xbankb31 bankbbase busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bank unit
xbankb32 bankbbase busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bank unit
xbankbc busb busb bankbbase vss sky130_fd_pr__nfet_01v8_lvt w=128 l=1 nf=7 ad=21.21 as=21.21 pd=148.6 ps=148.6 $ lvt, 4/1 per unit holds the units near 0.12 v, above 4 ut
* the bus carries about 16 pf, so it is kicked up until it is some 60 mv short of its level
xkickpb kickb divide vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 6 na pull-up
xsenseb kickb busb vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ w/l 80, holds the kick's gate near 5 mv once the bus is up
xkickb vdd kickb busb vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off with its gate near 0 v once the bus is up
xcopyb1 copybtop suma vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ n2 is 16 per unit against the two bank units
xcopyb2 copybtop suma vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ n2 is 16 per unit against the two bank units
xcopyb3 copybtop suma vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ n2 is 16 per unit against the two bank units
xcopyb4 copybtop suma vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ n2 is 16 per unit against the two bank units
xcopyb5 copybtop suma vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ n2 is 16 per unit against the two bank units
xcopyb6 copybtop suma vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ n2 is 16 per unit against the two bank units
xcopyb7 copybtop suma vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ n2 is 16 per unit against the two bank units
xcopyb8 copybtop suma vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ n2 is 16 per unit against the two bank units
xcopyb9 copybtop suma vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ n2 is 16 per unit against the two bank units
xcopyb10 copybtop suma vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ n2 is 16 per unit against the two bank units
xcopyb11 copybtop suma vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ n2 is 16 per unit against the two bank units
xcopyb12 copybtop suma vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ n2 is 16 per unit against the two bank units
xcopybc fixedb suma copybtop vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=2 nf=4 ad=10.44 as=15.66 pd=73.16 ps=109.7 $ same density as xsumac
xfixedbd1 fixedbbase fixedb vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference unit size, about 50 na
xfixedbd2 fixedbbase fixedb vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference unit size, about 50 na
xfixedbd3 fixedbbase fixedb vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference unit size, about 50 na
xfixedbd4 fixedbbase fixedb vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference unit size, about 50 na
xfixedbdc fixedb fixedb fixedbbase vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16 $ same density as xrefc
xfixedb1 dacb fixedb vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xfixedbd1, the fixed part n2
xfixedb2 dacb fixedb vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xfixedbd1, the fixed part n2
xfixedb3 dacb fixedb vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xfixedbd1, the fixed part n2
xfixedb4 dacb fixedb vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xfixedbd1, the fixed part n2

* second dac
xbitb0_1 cellb0 busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit 4/12, 1.4 % current sigma at tt
xonb0 dacb steer0 cellb0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch in triode, drop of a few mv
xoffb0 vdd dump0 cellb0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xbitb1_1 cellb1 busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbitb1_2 cellb1 busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xonb1 dacb steer1 cellb1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch in triode, drop of a few mv
xoffb1 vdd dump1 cellb1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xbitb2_1 cellb2 busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbitb2_2 cellb2 busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbitb2_3 cellb2 busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbitb2_4 cellb2 busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xonb2 dacb steer2 cellb2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch in triode, drop of a few mv
xoffb2 vdd dump2 cellb2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xbitb3_1 cellb3 busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbitb3_2 cellb3 busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbitb3_3 cellb3 busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbitb3_4 cellb3 busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbitb3_5 cellb3 busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbitb3_6 cellb3 busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbitb3_7 cellb3 busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbitb3_8 cellb3 busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xonb3 dacb steer3 cellb3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch in triode, drop of a few mv
xoffb3 vdd dump3 cellb3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xbitb4_1 cellb4 busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbitb4_2 cellb4 busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbitb4_3 cellb4 busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbitb4_4 cellb4 busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbitb4_5 cellb4 busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbitb4_6 cellb4 busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbitb4_7 cellb4 busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbitb4_8 cellb4 busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbitb4_9 cellb4 busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbitb4_10 cellb4 busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbitb4_11 cellb4 busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbitb4_12 cellb4 busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbitb4_13 cellb4 busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbitb4_14 cellb4 busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbitb4_15 cellb4 busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbitb4_16 cellb4 busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xonb4 dacb steer4 cellb4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch in triode, drop of a few mv
xoffb4 vdd dump4 cellb4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xbitb5_1 cellb5 busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbitb5_2 cellb5 busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbitb5_3 cellb5 busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbitb5_4 cellb5 busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbitb5_5 cellb5 busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbitb5_6 cellb5 busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbitb5_7 cellb5 busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbitb5_8 cellb5 busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbitb5_9 cellb5 busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbitb5_10 cellb5 busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbitb5_11 cellb5 busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbitb5_12 cellb5 busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbitb5_13 cellb5 busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbitb5_14 cellb5 busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbitb5_15 cellb5 busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbitb5_16 cellb5 busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbitb5_17 cellb5 busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbitb5_18 cellb5 busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbitb5_19 cellb5 busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbitb5_20 cellb5 busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbitb5_21 cellb5 busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbitb5_22 cellb5 busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbitb5_23 cellb5 busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbitb5_24 cellb5 busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbitb5_25 cellb5 busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbitb5_26 cellb5 busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbitb5_27 cellb5 busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbitb5_28 cellb5 busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbitb5_29 cellb5 busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbitb5_30 cellb5 busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbitb5_31 cellb5 busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xbitb5_32 cellb5 busb vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dac unit
xonb5 dacb steer5 cellb5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch in triode, drop of a few mv
xoffb5 vdd dump5 cellb5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xdacb sum busb dacb vss sky130_fd_pr__nfet_01v8_lvt w=892 l=1 nf=45 ad=132.2 as=132.2 pd=925.2 ps=925.2 $ same density as xbankbc at code 31

* trimmed outputs
* the output diode's width sets f0 at every code
xsum sumtop sum vdd vdd sky130_fd_pr__pfet_01v8 w=21.12 l=12 ad=6.125 as=6.125 pd=42.82 ps=42.82 $ sum_width, about 2 mirror units
xsumc sum sum sumtop vdd sky130_fd_pr__pfet_01v8_lvt w=10.56 l=2 ad=3.062 as=3.062 pd=21.7 ps=21.7 $ same density as xfixedpc
* ib1 against the four ib2 units sets q; trim it with this width
xib1 ib1top sum vdd vdd sky130_fd_pr__pfet_01v8 w=12.8 l=12 ad=3.712 as=3.712 pd=26.18 ps=26.18 $ ib1_width/6 of a mirror unit
xib1c ib1 sum ib1top vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=2 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ same density as xsumc
xib2_1 ib2top sum vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ mirror unit, separate for matching
xib2_2 ib2top sum vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ mirror unit, separate for matching
xib2_3 ib2top sum vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ mirror unit, separate for matching
xib2_4 ib2top sum vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ mirror unit, separate for matching
xib2c ib2 sum ib2top vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ same density as xsumc

* divider of eight equal units: vref2 at 4/8 of vdd, the vref tap at 5/8
* the x loop's pfets hang from x, so x (at vref) must sit near 1.0 v at 1.62 v for their headroom at ss cold
xtop1 vdd top1 vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kohm unit, eight make the 1.6 mohm divider
xtop2 top1 top2 vss sky130_fd_pr__res_high_po w=0.35 l=200 $ same as xtop1
xtop3 top2 vreftap vss sky130_fd_pr__res_high_po w=0.35 l=200 $ same as xtop1
xtap vreftap vref2 vss sky130_fd_pr__res_high_po w=0.35 l=200 $ same as xtop1, vref2 sits one unit below the tap
xbottom1 vref2 bottom1 vss sky130_fd_pr__res_high_po w=0.35 l=200 $ same as xtop1
xbottom2 bottom1 bottom2 vss sky130_fd_pr__res_high_po w=0.35 l=200 $ same as xtop1
xbottom3 bottom2 bottom3 vss sky130_fd_pr__res_high_po w=0.35 l=200 $ same as xtop1
xbottom4 bottom3 vss vss sky130_fd_pr__res_high_po w=0.35 l=200 $ same as xtop1
xcap1 vss vref2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 3 pf, four make 12 pf for 19 uv
xcap2 vss vref2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same as xcap1
xcap3 vss vref2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same as xcap1
xcap4 vss vref2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same as xcap1

* vref follower
xfollowt1 follow iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference unit, eight give 0.5 ua
xfollowt2 follow iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference unit, eight give 0.5 ua
xfollowt3 follow iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference unit, eight give 0.5 ua
xfollowt4 follow iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference unit, eight give 0.5 ua
xfollowt5 follow iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference unit, eight give 0.5 ua
xfollowt6 follow iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference unit, eight give 0.5 ua
xfollowt7 follow iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference unit, eight give 0.5 ua
xfollowt8 follow iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference unit, eight give 0.5 ua
xfollowp mirror vreftap follow vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ offset under 2 mv
xfollown vref vref follow vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xfollowp
xmirror mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ w/l 1 for headroom at ss cold
xmirrorout vref mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xmirror
* x returns its signal current into vref, so it is held low near the dda's unity gain
xvrefcap1 vss vref vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 3 pf, four make vref 13 kohm at 1 mhz
xvrefcap2 vss vref vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same as xvrefcap1
xvrefcap3 vss vref vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same as xvrefcap1
xvrefcap4 vss vref vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same as xvrefcap1

.ends bias
