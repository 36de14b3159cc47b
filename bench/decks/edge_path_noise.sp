edge_path_noise: random jitter of the edge path, input stage and edge detector, from output noise and slope
.include header.spice
.include cells.spice
* no klu: it breaks .noise
.include bench/models/dram_driver.sp
.include bench/models/channel.sp

* jitter at a threshold crossing is the rms noise voltage of the node over its slope there.
* the input stage is linear: its differential output noise over its band, over the slope of
* outp-outn at a data edge's crossing, is its share. each gate from the converter to late has
* its own noise at its switching point over its own slope; the shares are independent and add
* root-sum-square

* replica rail at the ring's rail for 3.5 ghz, the first guess of ring_stage_noise
.param replica={0.4345 + 0.44*max(rfactor-1, 0) - 0.27*max(1-rfactor, 0)}
.csparam vddv={vdd}
.csparam replicav={replica}

***** data edges through the channel into the input stage and the edge detector, for the slopes
* every supply of this chain and the data source ramp up from zero (input_stage_step ramps vdd
* alone), so the chain's operating point is the unpowered one, and the operating points and
* noise analyses of the copies below converge beside it
vdd vdd 0 pwl(0 0 100p {vdd})
vddq vddq 0 pwl(0 0 100p {vdd})
vodt odt_src 0 pwl(0 0 100p {vdd})
Rodt odt_src odt 1k
vreplica replica 0 pwl(0 0 100p {replica})

* the pattern of input_stage_step: idle high for 1 ns, then 0000111100001111 0100101101 111 at
* 14 Gb/s from a 100 ohm source with 15 ps edges
vdata source 0 pwl(
+ 0 0 100p {vdd} 1000.00p {vdd} 1025.00p 0 1285.72p 0
+ 1310.72p {vdd} 1571.44p {vdd} 1596.44p 0 1857.16p 0
+ 1882.16p {vdd} 2142.88p {vdd} 2167.88p 0 2214.31p 0
+ 2239.31p {vdd} 2285.74p {vdd} 2310.74p 0 2428.60p 0
+ 2453.60p {vdd} 2500.03p {vdd} 2525.03p 0 2571.46p 0
+ 2596.46p {vdd} 2714.32p {vdd} 2739.32p 0 2785.75p 0
+ 2810.75p {vdd})
Rdata source din 100
Xdram din far vddq 0 dram_driver
Xchannel far pad 0 channel
Xpad pad odt vddq 0 pad_term

* vref at code 32 behind the output resistance and decoupling of vref_dac
vvref vref_src 0 {0.7*vdd}
Rvref vref_src vref {5k*rfactor}
Cvref vref 0 {300f*cfactor}

Xdut pad vref outp outn data_main vdd 0 input_stage

* the edge select on the shared input stage, as outside an eye scan; its scan input idles low
Xsel data_main 0 0 data vdd 0 edge_select

* four samplers on each output, three nfin=4 devices per side each
vsampler_tail sampler_tail 0 0.3
vsampler_drain sampler_drain 0 0.35
Nsampler1_p sampler_drain outp sampler_tail 0 nmos_lvt l=20n nfin=4
Nsampler2_p sampler_drain outp sampler_tail 0 nmos_lvt l=20n nfin=4
Nsampler3_p sampler_drain outp sampler_tail 0 nmos_lvt l=20n nfin=4
Nsampler4_p sampler_drain outp sampler_tail 0 nmos_lvt l=20n nfin=4
Nsampler5_p sampler_drain outp sampler_tail 0 nmos_lvt l=20n nfin=4
Nsampler6_p sampler_drain outp sampler_tail 0 nmos_lvt l=20n nfin=4
Nsampler7_p sampler_drain outp sampler_tail 0 nmos_lvt l=20n nfin=4
Nsampler8_p sampler_drain outp sampler_tail 0 nmos_lvt l=20n nfin=4
Nsampler9_p sampler_drain outp sampler_tail 0 nmos_lvt l=20n nfin=4
Nsampler10_p sampler_drain outp sampler_tail 0 nmos_lvt l=20n nfin=4
Nsampler11_p sampler_drain outp sampler_tail 0 nmos_lvt l=20n nfin=4
Nsampler12_p sampler_drain outp sampler_tail 0 nmos_lvt l=20n nfin=4
Nsampler1_n sampler_drain outn sampler_tail 0 nmos_lvt l=20n nfin=4
Nsampler2_n sampler_drain outn sampler_tail 0 nmos_lvt l=20n nfin=4
Nsampler3_n sampler_drain outn sampler_tail 0 nmos_lvt l=20n nfin=4
Nsampler4_n sampler_drain outn sampler_tail 0 nmos_lvt l=20n nfin=4
Nsampler5_n sampler_drain outn sampler_tail 0 nmos_lvt l=20n nfin=4
Nsampler6_n sampler_drain outn sampler_tail 0 nmos_lvt l=20n nfin=4
Nsampler7_n sampler_drain outn sampler_tail 0 nmos_lvt l=20n nfin=4
Nsampler8_n sampler_drain outn sampler_tail 0 nmos_lvt l=20n nfin=4
Nsampler9_n sampler_drain outn sampler_tail 0 nmos_lvt l=20n nfin=4
Nsampler10_n sampler_drain outn sampler_tail 0 nmos_lvt l=20n nfin=4
Nsampler11_n sampler_drain outn sampler_tail 0 nmos_lvt l=20n nfin=4
Nsampler12_n sampler_drain outn sampler_tail 0 nmos_lvt l=20n nfin=4
Cwire_p outp 0 {2f*cfactor}
Cwire_n outn 0 {2f*cfactor}
Cwire_data_main data_main 0 {0.5f*cfactor}
Cwire_data data 0 {0.5f*cfactor}

* the edge detector on the replica rail, gates enabled, late loaded as the ring's event drivers
* load it (the gate load that the detector puts on pulse)
Xedge data replica vdd pulse late vdd 0 edge_detector
Nlate_n 0 late 0 0 nmos_lvt l=20n nfin=24
Nlate_p vdd late vdd vdd pmos_lvt l=20n nfin=12

***** the input stage at balance for its noise, on a steady supply. the pad sits at vref behind
* the driver's 40 ohm in parallel with the 60 ohm termination and their capacitance, so their
* noise is in; vref from the ladder at code 32, with its own noise. (the channel, driver and
* termination as devices here leave the operating point without convergence at ss)
vnsupply nvdd 0 {vdd}
vnsrc nsrc 0 dc {0.7*vdd} ac 1
Rnsrc nsrc npad {40*60*rfactor/(40 + 60*rfactor)}
Cnpad npad 0 {0.5p + 200f*cfactor}
vnlow nlow 0 0
vnhigh nhigh 0 {vdd}
Rnlow nlow ncode_low 1k
Rnhigh nhigh ncode_high 1k
Xnvref ncode_low ncode_low ncode_low ncode_low ncode_low ncode_high nvref nvdd 0 vref_dac
Xnoise npad nvref noutp noutn ndata nvdd 0 input_stage
Nnsampler1_p sampler_drain noutp sampler_tail 0 nmos_lvt l=20n nfin=4
Nnsampler2_p sampler_drain noutp sampler_tail 0 nmos_lvt l=20n nfin=4
Nnsampler3_p sampler_drain noutp sampler_tail 0 nmos_lvt l=20n nfin=4
Nnsampler4_p sampler_drain noutp sampler_tail 0 nmos_lvt l=20n nfin=4
Nnsampler5_p sampler_drain noutp sampler_tail 0 nmos_lvt l=20n nfin=4
Nnsampler6_p sampler_drain noutp sampler_tail 0 nmos_lvt l=20n nfin=4
Nnsampler7_p sampler_drain noutp sampler_tail 0 nmos_lvt l=20n nfin=4
Nnsampler8_p sampler_drain noutp sampler_tail 0 nmos_lvt l=20n nfin=4
Nnsampler9_p sampler_drain noutp sampler_tail 0 nmos_lvt l=20n nfin=4
Nnsampler10_p sampler_drain noutp sampler_tail 0 nmos_lvt l=20n nfin=4
Nnsampler11_p sampler_drain noutp sampler_tail 0 nmos_lvt l=20n nfin=4
Nnsampler12_p sampler_drain noutp sampler_tail 0 nmos_lvt l=20n nfin=4
Nnsampler1_n sampler_drain noutn sampler_tail 0 nmos_lvt l=20n nfin=4
Nnsampler2_n sampler_drain noutn sampler_tail 0 nmos_lvt l=20n nfin=4
Nnsampler3_n sampler_drain noutn sampler_tail 0 nmos_lvt l=20n nfin=4
Nnsampler4_n sampler_drain noutn sampler_tail 0 nmos_lvt l=20n nfin=4
Nnsampler5_n sampler_drain noutn sampler_tail 0 nmos_lvt l=20n nfin=4
Nnsampler6_n sampler_drain noutn sampler_tail 0 nmos_lvt l=20n nfin=4
Nnsampler7_n sampler_drain noutn sampler_tail 0 nmos_lvt l=20n nfin=4
Nnsampler8_n sampler_drain noutn sampler_tail 0 nmos_lvt l=20n nfin=4
Nnsampler9_n sampler_drain noutn sampler_tail 0 nmos_lvt l=20n nfin=4
Nnsampler10_n sampler_drain noutn sampler_tail 0 nmos_lvt l=20n nfin=4
Nnsampler11_n sampler_drain noutn sampler_tail 0 nmos_lvt l=20n nfin=4
Nnsampler12_n sampler_drain noutn sampler_tail 0 nmos_lvt l=20n nfin=4
Cnwire_p noutp 0 {2f*cfactor}
Cnwire_n noutn 0 {2f*cfactor}
Xnload1 ndata nload1 nvdd 0 ring_inv n=2 p=3
Xnload2 ndata nload2 nvdd 0 ring_inv n=2 p=3

***** one copy of each gate kind on the path, its input at a dc source set to its switching
* point, loaded as in the detector; the gate it drives has its output held by 1 nf, so it loads
* without miller gain (as in ring_stage_noise)
vgsupply gvdd 0 {vdd}
vgreplica grep 0 {replica}

* inverter on vdd, into an entry cell; its noise stands for the converter's two inverters, the
* edge select's three gates, the chain inputs and the end-tap inverters
vginv ginv_in 0 dc {vdd/2} ac 1
Xginv ginv_in ginv gvdd 0 ring_inv n=2 p=3
Xginv_l ginv ginv_l grep gvdd 0 edge_entry
Cginv_l ginv_l 0 1n
Cginv_w ginv 0 {wirecap*cfactor}

* entry cell on the replica rail, into a delay cell and both keepers; the keeper that drives
* this node takes the other chain's entry, which at the switching point sits at this input's level
vgentry gentry_in 0 dc {vdd/2} ac 1
Xgentry gentry_in gentry grep gvdd 0 edge_entry
Xgentry_l gentry gentry_l grep gvdd 0 edge_cell
Cgentry_l gentry_l 0 1n
Xgentry_k gentry gentry_k grep gvdd 0 edge_keeper
Cgentry_k gentry_k 0 1n
Xgentry_kb gentry_in gentry grep gvdd 0 edge_keeper
Cgentry_w gentry 0 {wirecap*cfactor}

* delay cell on the replica rail, into the next cell and the gates of its shifter's input
* (nnx and npax of edge_shift; the shifter itself, a latch, has no dc path with its outputs held)
vgcell gcell_in 0 dc {replica/2} ac 1
Xgcell gcell_in gcell grep gvdd 0 edge_cell
Xgcell_l gcell gcell_l grep gvdd 0 edge_cell
Cgcell_l gcell_l 0 1n
Ngcell_sn 0 gcell 0 0 nmos_lvt l=20n nfin=4
Ngcell_sp gvdd gcell gvdd gvdd pmos_lvt l=20n nfin=2
Cgcell_w gcell 0 {wirecap*cfactor}

* shifter pulling x down from input a, each output into an end-tap inverter. b is held at the
* replica rail, so y stays low and the cross-coupled pull-up is on, as when x crosses before y rises
vgshift gshift_in 0 dc {replica/2} ac 1
Xgshift gshift_in grep gshift gshift_y gvdd 0 edge_shift
Xgshift_l gshift gshift_l gvdd 0 ring_inv n=2 p=3
Cgshift_l gshift_l 0 1n
Xgshift_ly gshift_y gshift_ly gvdd 0 ring_inv n=2 p=3
Cgshift_ly gshift_ly 0 1n
Cgshift_w gshift 0 {wirecap*cfactor}
Cgshift_wy gshift_y 0 {wirecap*cfactor}

* xor ending a pulse of rising data: b switches with a high and ab low, bb already low; into the nand
vgxor gxor_in 0 dc {vdd/2} ac 1
Xgxor gvdd 0 gxor_in 0 gxor gvdd 0 edge_xor
Xgxor_l gxor gvdd gxor_l gvdd 0 ring_nand
Cgxor_l gxor_l 0 1n
Cgxor_w gxor 0 {wirecap*cfactor}

* nand with gate_en high, into the late driver
vgnand gnand_in 0 dc {vdd/2} ac 1
Xgnand gnand_in gvdd gnand gvdd 0 ring_nand
Xgnand_l gnand gnand_l gvdd 0 ring_inv n=6 p=8
Cgnand_l gnand_l 0 1n
Cgnand_w gnand 0 {wirecap*cfactor}

* late driver into the event drivers' gate load
vgdrv gdrv_in 0 dc {vdd/2} ac 1
Xgdrv gdrv_in gdrv gvdd 0 ring_inv n=6 p=8
Ngdrv_n 0 gdrv 0 0 nmos_lvt l=20n nfin=24
Ngdrv_p gvdd gdrv gvdd gvdd pmos_lvt l=20n nfin=12

* the same gates with input tied to output, each at its switching point, for the sources above
Xfinv finv finv gvdd 0 ring_inv n=2 p=3
Xfinv_l finv finv_l grep gvdd 0 edge_entry
Cfinv_l finv_l 0 1n
Cfinv_w finv 0 {wirecap*cfactor}
Xfentry fentry fentry grep gvdd 0 edge_entry
Xfentry_l fentry fentry_l grep gvdd 0 edge_cell
Cfentry_l fentry_l 0 1n
Xfentry_k fentry fentry_k grep gvdd 0 edge_keeper
Cfentry_k fentry_k 0 1n
Xfentry_kb fentry fentry grep gvdd 0 edge_keeper
Cfentry_w fentry 0 {wirecap*cfactor}
Xfcell fcell fcell grep gvdd 0 edge_cell
Xfcell_l fcell fcell_l grep gvdd 0 edge_cell
Cfcell_l fcell_l 0 1n
Nfcell_sn 0 fcell 0 0 nmos_lvt l=20n nfin=4
Nfcell_sp gvdd fcell gvdd gvdd pmos_lvt l=20n nfin=2
Cfcell_w fcell 0 {wirecap*cfactor}
Xfxor gvdd 0 fxor 0 fxor gvdd 0 edge_xor
Xfxor_l fxor gvdd fxor_l gvdd 0 ring_nand
Cfxor_l fxor_l 0 1n
Cfxor_w fxor 0 {wirecap*cfactor}
Xfnand fnand gvdd fnand gvdd 0 ring_nand
Xfnand_l fnand fnand_l gvdd 0 ring_inv n=6 p=8
Cfnand_l fnand_l 0 1n
Cfnand_w fnand 0 {wirecap*cfactor}
Xfdrv fdrv fdrv gvdd 0 ring_inv n=6 p=8
Nfdrv_n 0 fdrv 0 0 nmos_lvt l=20n nfin=24
Nfdrv_p gvdd fdrv gvdd gvdd pmos_lvt l=20n nfin=12

* the shifter's input from its output through a divider of replica to vdd, so a sits at its
* switching point with x inside its swing
Xfshift fshift_a grep fshift fshift_y gvdd 0 edge_shift
Rfshift_1 fshift fshift_a {100k*(vdd - replica)}
Rfshift_2 fshift_a 0 {100k*replica}
Xfshift_l fshift fshift_l gvdd 0 ring_inv n=2 p=3
Cfshift_l fshift_l 0 1n
Xfshift_ly fshift_y fshift_ly gvdd 0 ring_inv n=2 p=3
Cfshift_ly fshift_ly 0 1n

.control
***** switching points, from the copies with input tied to output
op
let vm = v(finv)
set vm_inv = "$&vm"
let vm = v(fentry)
set vm_entry = "$&vm"
let vm = v(fcell)
set vm_cell = "$&vm"
let vm = v(fxor)
set vm_xor = "$&vm"
let vm = v(fnand)
set vm_nand = "$&vm"
let vm = v(fdrv)
set vm_drv = "$&vm"
let vm = v(fshift_a)
set vm_shift_in = "$&vm"
alter vginv dc = $vm_inv
alter vgentry dc = $vm_entry
alter vgcell dc = $vm_cell
alter vgshift dc = $vm_shift_in
alter vgxor dc = $vm_xor
alter vgnand dc = $vm_nand
alter vgdrv dc = $vm_drv
op
let vm_shift = v(gshift)
let pad_offset = v(npad) - v(nvref)
set vm_shift = "$&vm_shift"
set pad_offset = "$&pad_offset"

***** slopes and delays on the data edges after the second runs of four: the falling one ends
* its pulse through the a chain, the rising one through the b chain, one inverter longer. the
* ring restarts when late falls, so the path is the one that ends the pulse. each node's
* crossing of its gate's switching point is the first after the node before it crossed
* steps of at most 1 ps keep the gates' share within 2% of 0.5 ps steps at tt in half the time.
* the run ends at 2.7 ns because at ss with doubled wire loads the late pulse rose after 2.35 ns
tran 0.5p 2.7n 0 1p
let vdiff = v(outp) - v(outn)
let dvdiff = deriv(vdiff)

* input stage: the lowest slope over every crossing after the idle up to the end of the run,
* as input_stage_step takes it over its pattern, up to 2.35 ns, before the single bits arrive
let points = length(vdiff)
let before = vdiff[0,points-2]
let after = vdiff[1,points-1]
let crossing = ((before*after) le 0)*(time[1,points-1] gt 1n)*(time[1,points-1] lt 2.35n)
let slope = abs(dvdiff[1,points-1])
let input_slope = vecmin(slope + 1e15*(1 - crossing))
set input_slope = "$&input_slope"

* per gate kind: the sum of 1/slope^2 over its nodes on each path, and the sum of its delays
let w_fall_inv = 0
let w_rise_inv = 0
let d_inv = 0
let w_fall_entry = 0
let w_rise_entry = 0
let d_entry = 0
let w_fall_cell = 0
let w_rise_cell = 0
let d_cell = 0
let w_fall_shift = 0
let w_rise_shift = 0
let d_shift = 0
let w_fall_xor = 0
let w_rise_xor = 0
let d_xor = 0
let w_fall_nand = 0
let w_rise_nand = 0
let d_nand = 0
let w_fall_drv = 0
let w_rise_drv = 0
let d_drv = 0

* fall edge: mid_a data_main main_b mux data xa a0 a1 a2 a3 a4 a5 a6 a7 sa7 ea7 lx lg late
meas tran t_fall_0 when vdiff=0 fall=2 td=1n > /dev/null
meas tran t_fall_1 when v(xdut.mid_a)=$vm_inv cross=1 td=$&t_fall_0 > /dev/null
let dnode = deriv(v(xdut.mid_a))
meas tran s_fall_1 find dnode at=$&t_fall_1 > /dev/null
let w_fall_inv = w_fall_inv + 1/s_fall_1^2
meas tran t_fall_2a when v(data_main)=$vm_inv cross=1 td=$&t_fall_1 > /dev/null
let dnode = deriv(v(data_main))
meas tran s_fall_2a find dnode at=$&t_fall_2a > /dev/null
let w_fall_inv = w_fall_inv + 1/s_fall_2a^2
let d_inv = d_inv + t_fall_2a - t_fall_1
meas tran t_fall_2b when v(xsel.main_b)=$vm_inv cross=1 td=$&t_fall_2a > /dev/null
let dnode = deriv(v(xsel.main_b))
meas tran s_fall_2b find dnode at=$&t_fall_2b > /dev/null
let w_fall_inv = w_fall_inv + 1/s_fall_2b^2
let d_inv = d_inv + t_fall_2b - t_fall_2a
meas tran t_fall_2c when v(xsel.mux)=$vm_inv cross=1 td=$&t_fall_2b > /dev/null
let dnode = deriv(v(xsel.mux))
meas tran s_fall_2c find dnode at=$&t_fall_2c > /dev/null
let w_fall_inv = w_fall_inv + 1/s_fall_2c^2
let d_inv = d_inv + t_fall_2c - t_fall_2b
meas tran t_fall_2 when v(data)=$vm_inv cross=1 td=$&t_fall_2c > /dev/null
let dnode = deriv(v(data))
meas tran s_fall_2 find dnode at=$&t_fall_2 > /dev/null
let w_fall_inv = w_fall_inv + 1/s_fall_2^2
let d_inv = d_inv + t_fall_2 - t_fall_2c
meas tran t_fall_3 when v(xedge.xa)=$vm_inv cross=1 td=$&t_fall_2 > /dev/null
let dnode = deriv(v(xedge.xa))
meas tran s_fall_3 find dnode at=$&t_fall_3 > /dev/null
let w_fall_inv = w_fall_inv + 1/s_fall_3^2
let d_inv = d_inv + t_fall_3 - t_fall_2
meas tran t_fall_4 when v(xedge.a0)=$vm_entry cross=1 td=$&t_fall_3 > /dev/null
let dnode = deriv(v(xedge.a0))
meas tran s_fall_4 find dnode at=$&t_fall_4 > /dev/null
let w_fall_entry = w_fall_entry + 1/s_fall_4^2
let d_entry = d_entry + t_fall_4 - t_fall_3
meas tran t_fall_5 when v(xedge.a1)=$vm_cell cross=1 td=$&t_fall_4 > /dev/null
let dnode = deriv(v(xedge.a1))
meas tran s_fall_5 find dnode at=$&t_fall_5 > /dev/null
let w_fall_cell = w_fall_cell + 1/s_fall_5^2
let d_cell = d_cell + t_fall_5 - t_fall_4
meas tran t_fall_6 when v(xedge.a2)=$vm_cell cross=1 td=$&t_fall_5 > /dev/null
let dnode = deriv(v(xedge.a2))
meas tran s_fall_6 find dnode at=$&t_fall_6 > /dev/null
let w_fall_cell = w_fall_cell + 1/s_fall_6^2
let d_cell = d_cell + t_fall_6 - t_fall_5
meas tran t_fall_7 when v(xedge.a3)=$vm_cell cross=1 td=$&t_fall_6 > /dev/null
let dnode = deriv(v(xedge.a3))
meas tran s_fall_7 find dnode at=$&t_fall_7 > /dev/null
let w_fall_cell = w_fall_cell + 1/s_fall_7^2
let d_cell = d_cell + t_fall_7 - t_fall_6
meas tran t_fall_8 when v(xedge.a4)=$vm_cell cross=1 td=$&t_fall_7 > /dev/null
let dnode = deriv(v(xedge.a4))
meas tran s_fall_8 find dnode at=$&t_fall_8 > /dev/null
let w_fall_cell = w_fall_cell + 1/s_fall_8^2
let d_cell = d_cell + t_fall_8 - t_fall_7
meas tran t_fall_9 when v(xedge.a5)=$vm_cell cross=1 td=$&t_fall_8 > /dev/null
let dnode = deriv(v(xedge.a5))
meas tran s_fall_9 find dnode at=$&t_fall_9 > /dev/null
let w_fall_cell = w_fall_cell + 1/s_fall_9^2
let d_cell = d_cell + t_fall_9 - t_fall_8
meas tran t_fall_10 when v(xedge.a6)=$vm_cell cross=1 td=$&t_fall_9 > /dev/null
let dnode = deriv(v(xedge.a6))
meas tran s_fall_10 find dnode at=$&t_fall_10 > /dev/null
let w_fall_cell = w_fall_cell + 1/s_fall_10^2
let d_cell = d_cell + t_fall_10 - t_fall_9
meas tran t_fall_11 when v(xedge.a7)=$vm_cell cross=1 td=$&t_fall_10 > /dev/null
let dnode = deriv(v(xedge.a7))
meas tran s_fall_11 find dnode at=$&t_fall_11 > /dev/null
let w_fall_cell = w_fall_cell + 1/s_fall_11^2
let d_cell = d_cell + t_fall_11 - t_fall_10
meas tran t_fall_12 when v(xedge.sa7)=$vm_shift cross=1 td=$&t_fall_11 > /dev/null
let dnode = deriv(v(xedge.sa7))
meas tran s_fall_12 find dnode at=$&t_fall_12 > /dev/null
let w_fall_shift = w_fall_shift + 1/s_fall_12^2
let d_shift = d_shift + t_fall_12 - t_fall_11
meas tran t_fall_13 when v(xedge.ea7)=$vm_inv cross=1 td=$&t_fall_12 > /dev/null
let dnode = deriv(v(xedge.ea7))
meas tran s_fall_13 find dnode at=$&t_fall_13 > /dev/null
let w_fall_inv = w_fall_inv + 1/s_fall_13^2
let d_inv = d_inv + t_fall_13 - t_fall_12
meas tran t_fall_14 when v(xedge.lx)=$vm_xor cross=1 td=$&t_fall_13 > /dev/null
let dnode = deriv(v(xedge.lx))
meas tran s_fall_14 find dnode at=$&t_fall_14 > /dev/null
let w_fall_xor = w_fall_xor + 1/s_fall_14^2
let d_xor = d_xor + t_fall_14 - t_fall_13
meas tran t_fall_15 when v(xedge.lg)=$vm_nand cross=1 td=$&t_fall_14 > /dev/null
let dnode = deriv(v(xedge.lg))
meas tran s_fall_15 find dnode at=$&t_fall_15 > /dev/null
let w_fall_nand = w_fall_nand + 1/s_fall_15^2
let d_nand = d_nand + t_fall_15 - t_fall_14
meas tran t_fall_16 when v(late)=$vm_drv cross=1 td=$&t_fall_15 > /dev/null
let dnode = deriv(v(late))
meas tran s_fall_16 find dnode at=$&t_fall_16 > /dev/null
let w_fall_drv = w_fall_drv + 1/s_fall_16^2
let d_drv = d_drv + t_fall_16 - t_fall_15
let delay_fall = t_fall_16 - t_fall_0
* rise edge: mid_a data_main main_b mux data xb1 xb b0 b1 b2 b3 b4 b5 b6 b7 sb7 eb7 lx lg late
meas tran t_rise_0 when vdiff=0 rise=2 td=1n > /dev/null
meas tran t_rise_1 when v(xdut.mid_a)=$vm_inv cross=1 td=$&t_rise_0 > /dev/null
let dnode = deriv(v(xdut.mid_a))
meas tran s_rise_1 find dnode at=$&t_rise_1 > /dev/null
let w_rise_inv = w_rise_inv + 1/s_rise_1^2
meas tran t_rise_2a when v(data_main)=$vm_inv cross=1 td=$&t_rise_1 > /dev/null
let dnode = deriv(v(data_main))
meas tran s_rise_2a find dnode at=$&t_rise_2a > /dev/null
let w_rise_inv = w_rise_inv + 1/s_rise_2a^2
let d_inv = d_inv + t_rise_2a - t_rise_1
meas tran t_rise_2b when v(xsel.main_b)=$vm_inv cross=1 td=$&t_rise_2a > /dev/null
let dnode = deriv(v(xsel.main_b))
meas tran s_rise_2b find dnode at=$&t_rise_2b > /dev/null
let w_rise_inv = w_rise_inv + 1/s_rise_2b^2
let d_inv = d_inv + t_rise_2b - t_rise_2a
meas tran t_rise_2c when v(xsel.mux)=$vm_inv cross=1 td=$&t_rise_2b > /dev/null
let dnode = deriv(v(xsel.mux))
meas tran s_rise_2c find dnode at=$&t_rise_2c > /dev/null
let w_rise_inv = w_rise_inv + 1/s_rise_2c^2
let d_inv = d_inv + t_rise_2c - t_rise_2b
meas tran t_rise_2 when v(data)=$vm_inv cross=1 td=$&t_rise_2c > /dev/null
let dnode = deriv(v(data))
meas tran s_rise_2 find dnode at=$&t_rise_2 > /dev/null
let w_rise_inv = w_rise_inv + 1/s_rise_2^2
let d_inv = d_inv + t_rise_2 - t_rise_2c
meas tran t_rise_3 when v(xedge.xb1)=$vm_inv cross=1 td=$&t_rise_2 > /dev/null
let dnode = deriv(v(xedge.xb1))
meas tran s_rise_3 find dnode at=$&t_rise_3 > /dev/null
let w_rise_inv = w_rise_inv + 1/s_rise_3^2
let d_inv = d_inv + t_rise_3 - t_rise_2
meas tran t_rise_4 when v(xedge.xb)=$vm_inv cross=1 td=$&t_rise_3 > /dev/null
let dnode = deriv(v(xedge.xb))
meas tran s_rise_4 find dnode at=$&t_rise_4 > /dev/null
let w_rise_inv = w_rise_inv + 1/s_rise_4^2
let d_inv = d_inv + t_rise_4 - t_rise_3
meas tran t_rise_5 when v(xedge.b0)=$vm_entry cross=1 td=$&t_rise_4 > /dev/null
let dnode = deriv(v(xedge.b0))
meas tran s_rise_5 find dnode at=$&t_rise_5 > /dev/null
let w_rise_entry = w_rise_entry + 1/s_rise_5^2
let d_entry = d_entry + t_rise_5 - t_rise_4
meas tran t_rise_6 when v(xedge.b1)=$vm_cell cross=1 td=$&t_rise_5 > /dev/null
let dnode = deriv(v(xedge.b1))
meas tran s_rise_6 find dnode at=$&t_rise_6 > /dev/null
let w_rise_cell = w_rise_cell + 1/s_rise_6^2
let d_cell = d_cell + t_rise_6 - t_rise_5
meas tran t_rise_7 when v(xedge.b2)=$vm_cell cross=1 td=$&t_rise_6 > /dev/null
let dnode = deriv(v(xedge.b2))
meas tran s_rise_7 find dnode at=$&t_rise_7 > /dev/null
let w_rise_cell = w_rise_cell + 1/s_rise_7^2
let d_cell = d_cell + t_rise_7 - t_rise_6
meas tran t_rise_8 when v(xedge.b3)=$vm_cell cross=1 td=$&t_rise_7 > /dev/null
let dnode = deriv(v(xedge.b3))
meas tran s_rise_8 find dnode at=$&t_rise_8 > /dev/null
let w_rise_cell = w_rise_cell + 1/s_rise_8^2
let d_cell = d_cell + t_rise_8 - t_rise_7
meas tran t_rise_9 when v(xedge.b4)=$vm_cell cross=1 td=$&t_rise_8 > /dev/null
let dnode = deriv(v(xedge.b4))
meas tran s_rise_9 find dnode at=$&t_rise_9 > /dev/null
let w_rise_cell = w_rise_cell + 1/s_rise_9^2
let d_cell = d_cell + t_rise_9 - t_rise_8
meas tran t_rise_10 when v(xedge.b5)=$vm_cell cross=1 td=$&t_rise_9 > /dev/null
let dnode = deriv(v(xedge.b5))
meas tran s_rise_10 find dnode at=$&t_rise_10 > /dev/null
let w_rise_cell = w_rise_cell + 1/s_rise_10^2
let d_cell = d_cell + t_rise_10 - t_rise_9
meas tran t_rise_11 when v(xedge.b6)=$vm_cell cross=1 td=$&t_rise_10 > /dev/null
let dnode = deriv(v(xedge.b6))
meas tran s_rise_11 find dnode at=$&t_rise_11 > /dev/null
let w_rise_cell = w_rise_cell + 1/s_rise_11^2
let d_cell = d_cell + t_rise_11 - t_rise_10
meas tran t_rise_12 when v(xedge.b7)=$vm_cell cross=1 td=$&t_rise_11 > /dev/null
let dnode = deriv(v(xedge.b7))
meas tran s_rise_12 find dnode at=$&t_rise_12 > /dev/null
let w_rise_cell = w_rise_cell + 1/s_rise_12^2
let d_cell = d_cell + t_rise_12 - t_rise_11
meas tran t_rise_13 when v(xedge.sb7)=$vm_shift cross=1 td=$&t_rise_12 > /dev/null
let dnode = deriv(v(xedge.sb7))
meas tran s_rise_13 find dnode at=$&t_rise_13 > /dev/null
let w_rise_shift = w_rise_shift + 1/s_rise_13^2
let d_shift = d_shift + t_rise_13 - t_rise_12
meas tran t_rise_14 when v(xedge.eb7)=$vm_inv cross=1 td=$&t_rise_13 > /dev/null
let dnode = deriv(v(xedge.eb7))
meas tran s_rise_14 find dnode at=$&t_rise_14 > /dev/null
let w_rise_inv = w_rise_inv + 1/s_rise_14^2
let d_inv = d_inv + t_rise_14 - t_rise_13
meas tran t_rise_15 when v(xedge.lx)=$vm_xor cross=1 td=$&t_rise_14 > /dev/null
let dnode = deriv(v(xedge.lx))
meas tran s_rise_15 find dnode at=$&t_rise_15 > /dev/null
let w_rise_xor = w_rise_xor + 1/s_rise_15^2
let d_xor = d_xor + t_rise_15 - t_rise_14
meas tran t_rise_16 when v(xedge.lg)=$vm_nand cross=1 td=$&t_rise_15 > /dev/null
let dnode = deriv(v(xedge.lg))
meas tran s_rise_16 find dnode at=$&t_rise_16 > /dev/null
let w_rise_nand = w_rise_nand + 1/s_rise_16^2
let d_nand = d_nand + t_rise_16 - t_rise_15
meas tran t_rise_17 when v(late)=$vm_drv cross=1 td=$&t_rise_16 > /dev/null
let dnode = deriv(v(late))
meas tran s_rise_17 find dnode at=$&t_rise_17 > /dev/null
let w_rise_drv = w_rise_drv + 1/s_rise_17^2
let d_drv = d_drv + t_rise_17 - t_rise_16
let delay_rise = t_rise_17 - t_rise_0

set delay_fall = "$&delay_fall"
set delay_rise = "$&delay_rise"
* mean delay of each gate kind over its nodes, the first inverter's apart (it holds the converter's amplifier)
set w_fall_inv = "$&w_fall_inv"
set w_rise_inv = "$&w_rise_inv"
* thirteen inverter intervals over both edges, the edge select's gate counted as an inverter
let delay_inv = d_inv/13
set delay_inv = "$&delay_inv"
let band_inv = 1/(2*pi^2*delay_inv)
set band_inv = "$&band_inv"
set w_fall_entry = "$&w_fall_entry"
set w_rise_entry = "$&w_rise_entry"
let delay_entry = d_entry/2
set delay_entry = "$&delay_entry"
let band_entry = 1/(2*pi^2*delay_entry)
set band_entry = "$&band_entry"
set w_fall_cell = "$&w_fall_cell"
set w_rise_cell = "$&w_rise_cell"
let delay_cell = d_cell/14
set delay_cell = "$&delay_cell"
let band_cell = 1/(2*pi^2*delay_cell)
set band_cell = "$&band_cell"
set w_fall_shift = "$&w_fall_shift"
set w_rise_shift = "$&w_rise_shift"
let delay_shift = d_shift/2
set delay_shift = "$&delay_shift"
let band_shift = 1/(2*pi^2*delay_shift)
set band_shift = "$&band_shift"
set w_fall_xor = "$&w_fall_xor"
set w_rise_xor = "$&w_rise_xor"
let delay_xor = d_xor/2
set delay_xor = "$&delay_xor"
let band_xor = 1/(2*pi^2*delay_xor)
set band_xor = "$&band_xor"
set w_fall_nand = "$&w_fall_nand"
set w_rise_nand = "$&w_rise_nand"
let delay_nand = d_nand/2
set delay_nand = "$&delay_nand"
let band_nand = 1/(2*pi^2*delay_nand)
set band_nand = "$&band_nand"
set w_fall_drv = "$&w_fall_drv"
set w_rise_drv = "$&w_rise_drv"
let delay_drv = d_drv/2
set delay_drv = "$&delay_drv"
let band_drv = 1/(2*pi^2*delay_drv)
set band_drv = "$&band_drv"

***** noise. each gate's band is 1/(2 pi^2 t) to 1 thz, t its delay, as in ring_stage_noise:
* white current into the node over one gate delay has the variance of the node's spectrum
* above 1/(2 pi^2 t), and the spectrum falls off long before 1 thz
noise v(ginv) vginv dec 5 $band_inv 1e12
let total = onoise_total
set noise_inv = "$&total"
noise v(gentry) vgentry dec 5 $band_entry 1e12
let total = onoise_total
set noise_entry = "$&total"
noise v(gcell) vgcell dec 5 $band_cell 1e12
let total = onoise_total
set noise_cell = "$&total"
noise v(gshift) vgshift dec 5 $band_shift 1e12
let total = onoise_total
set noise_shift = "$&total"
noise v(gxor) vgxor dec 5 $band_xor 1e12
let total = onoise_total
set noise_xor = "$&total"
noise v(gnand) vgnand dec 5 $band_nand 1e12
let total = onoise_total
set noise_nand = "$&total"
noise v(gdrv) vgdrv dec 5 $band_drv 1e12
let total = onoise_total
set noise_drv = "$&total"
* the input stage runs continuously, so its share is its whole output noise at balance, from
* 1 mhz, slower than any burst, to 1 thz, far above its band; 1 khz to 1 mhz is printed apart
noise v(noutp,noutn) vnsrc dec 10 1e6 1e12
let total = onoise_total
set input_noise = "$&total"
noise v(noutp,noutn) vnsrc dec 5 1e3 1e6
let total = onoise_total
set input_noise_below = "$&total"

let edge_path_replica_v = $&replicav
let edge_path_pad_offset_mv = $pad_offset*1e3
let edge_path_input_noise_mv = $input_noise*1e3
let edge_path_input_noise_below_mv = $input_noise_below*1e3
let edge_path_input_slope_mv_per_ps = $input_slope*1e-9
let edge_path_input_jitter_ps = edge_path_input_noise_mv/edge_path_input_slope_mv_per_ps
print edge_path_replica_v edge_path_pad_offset_mv edge_path_input_noise_mv edge_path_input_noise_below_mv
print edge_path_input_slope_mv_per_ps edge_path_input_jitter_ps
let edge_path_inv_bias_v = $vm_inv
let edge_path_inv_delay_ps = $delay_inv*1e12
let edge_path_inv_band_low_ghz = $band_inv/1e9
let edge_path_inv_noise_mv = $noise_inv*1e3
print edge_path_inv_bias_v edge_path_inv_delay_ps edge_path_inv_band_low_ghz edge_path_inv_noise_mv
let edge_path_entry_bias_v = $vm_entry
let edge_path_entry_delay_ps = $delay_entry*1e12
let edge_path_entry_band_low_ghz = $band_entry/1e9
let edge_path_entry_noise_mv = $noise_entry*1e3
print edge_path_entry_bias_v edge_path_entry_delay_ps edge_path_entry_band_low_ghz edge_path_entry_noise_mv
let edge_path_cell_bias_v = $vm_cell
let edge_path_cell_delay_ps = $delay_cell*1e12
let edge_path_cell_band_low_ghz = $band_cell/1e9
let edge_path_cell_noise_mv = $noise_cell*1e3
print edge_path_cell_bias_v edge_path_cell_delay_ps edge_path_cell_band_low_ghz edge_path_cell_noise_mv
let edge_path_shift_bias_v = $vm_shift_in
let edge_path_shift_delay_ps = $delay_shift*1e12
let edge_path_shift_band_low_ghz = $band_shift/1e9
let edge_path_shift_noise_mv = $noise_shift*1e3
print edge_path_shift_bias_v edge_path_shift_delay_ps edge_path_shift_band_low_ghz edge_path_shift_noise_mv
let edge_path_xor_bias_v = $vm_xor
let edge_path_xor_delay_ps = $delay_xor*1e12
let edge_path_xor_band_low_ghz = $band_xor/1e9
let edge_path_xor_noise_mv = $noise_xor*1e3
print edge_path_xor_bias_v edge_path_xor_delay_ps edge_path_xor_band_low_ghz edge_path_xor_noise_mv
let edge_path_nand_bias_v = $vm_nand
let edge_path_nand_delay_ps = $delay_nand*1e12
let edge_path_nand_band_low_ghz = $band_nand/1e9
let edge_path_nand_noise_mv = $noise_nand*1e3
print edge_path_nand_bias_v edge_path_nand_delay_ps edge_path_nand_band_low_ghz edge_path_nand_noise_mv
let edge_path_drv_bias_v = $vm_drv
let edge_path_drv_delay_ps = $delay_drv*1e12
let edge_path_drv_band_low_ghz = $band_drv/1e9
let edge_path_drv_noise_mv = $noise_drv*1e3
print edge_path_drv_bias_v edge_path_drv_delay_ps edge_path_drv_band_low_ghz edge_path_drv_noise_mv
* each path's gates: the sum over its nodes of (noise of the node's kind / the node's slope)^2
let fall2 = $noise_inv^2*$w_fall_inv + $noise_entry^2*$w_fall_entry + $noise_cell^2*$w_fall_cell + $noise_shift^2*$w_fall_shift + $noise_xor^2*$w_fall_xor + $noise_nand^2*$w_fall_nand + $noise_drv^2*$w_fall_drv
let rise2 = $noise_inv^2*$w_rise_inv + $noise_entry^2*$w_rise_entry + $noise_cell^2*$w_rise_cell + $noise_shift^2*$w_rise_shift + $noise_xor^2*$w_rise_xor + $noise_nand^2*$w_rise_nand + $noise_drv^2*$w_rise_drv
let edge_path_shift_level_v = $vm_shift
let edge_path_gates_fall = 16
let edge_path_gates_rise = 17
let edge_path_delay_fall_ps = $delay_fall*1e12
let edge_path_delay_rise_ps = $delay_rise*1e12
let edge_path_gates_fall_jitter_ps = sqrt(fall2)*1e12
let edge_path_gates_rise_jitter_ps = sqrt(rise2)*1e12
let worse2 = fall2*(fall2 gt rise2) + rise2*(1 - (fall2 gt rise2))
let edge_path_gates_jitter_ps = sqrt(worse2)*1e12
let edge_path_jitter_ps = sqrt(edge_path_input_jitter_ps^2 + edge_path_gates_jitter_ps^2)
print edge_path_shift_level_v edge_path_gates_fall edge_path_gates_rise
print edge_path_delay_fall_ps edge_path_delay_rise_ps
print edge_path_gates_fall_jitter_ps edge_path_gates_rise_jitter_ps edge_path_gates_jitter_ps
print edge_path_jitter_ps
.endc
.end
