PopHit discriminator offset before and after auto-zero

.param vdiff=0 vlat=0 vstep=0
.param vin0=0.35

.include spice/stage1.sp
.include spice/stage2.sp
.include spice/disc_core.sp
.include spice/latch.sp

* supply and bias replica: 1 uA into each reference diode, decoupled as in the bias block
Vvdd vdd 0 {vdd}
Ibn 0 vbn 1u
XMbn vbn vbn 0 0 sg13_lv_nmos w=2u l=2u
XCbn vbn 0 cap_cmim w=4u l=4u
XMbp vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u
XCbp vdd vbp cap_cmim w=6u l=6u
Ibp vbp 0 1u

* phases through 2 kohm with 150 ps edges: az 0-40 ns, strobe 90-100 ns
Ven en_s 0 {vdd}
Venb enb_s 0 0
Vaz az_s 0 pwl(0 {vdd} 40n {vdd} 40.15n 0)
Vazb azb_s 0 pwl(0 0 40n 0 40.15n {vdd})
Vst st_s 0 pwl(0 0 90n 0 90.15n {vdd})
Veq eq_s 0 pwl(0 {vdd} 10n {vdd} 10.15n 0)
Vstb stb_s 0 pwl(0 {vdd} 90n {vdd} 90.15n 0)
Ren en_s en 2k
Renb enb_s enb 2k
Raz az_s az 2k
Razb azb_s azb 2k
Rst st_s st 2k
Req eq_s eq 2k
Rstb stb_s stb 2k

* discriminator inputs like the clamp's: 0.35 V through 20 kohm onto 100 fF,
* with the differential test step at 50 ns
Vinp inp_s 0 pwl(0 {vin0} 50n {vin0} 50.15n {vin0+vdiff/2})
Vinn inn_s 0 pwl(0 {vin0} 50n {vin0} 50.15n {vin0-vdiff/2})
Rinp inp_s inp 20k
Rinn inn_s inn 20k
Cinp inp 0 100f
Cinn inn 0 100f

* discriminator with auto-zero
xdut vdd 0 inp inn o2p o2n az azb vbn vbp en enb eq pophit_disc_core
xlatch vdd 0 o2p o2n st stb dec enb pophit_latch

* Before auto-zero: each stage and the latch as its own instance, DC-coupled.
* They draw their own mismatch, so the figure is a sample of the same spread
* rather than the core's own devices.

* stage 1 alone
Vs1p s1ip 0 {vin0+vstep/2}
Vs1n s1in 0 {vin0-vstep/2}
xs1 vdd 0 s1ip s1in s1op s1on vbn vbp enb pophit_stage1

* stage 2 alone, its input common mode held at its output's
Bs2p s2ip 0 v={(v(s2op)+v(s2on))/2+vstep/2}
Bs2n s2in 0 v={(v(s2op)+v(s2on))/2-vstep/2}
xs2 vdd 0 s2ip s2in s2op s2on vbn vbp en pophit_stage2

* latch alone at stage 2's output common mode, through 20 kohm
Blp llp_s 0 v={(v(s2op)+v(s2on))/2+vlat/2}
Bln lln_s 0 v={(v(s2op)+v(s2on))/2-vlat/2}
Rlp llp_s llp 20k
Rln lln_s lln 20k
Clp llp 0 10f
Cln lln 0 10f
xlatch2 vdd 0 llp lln st stb ldec enb pophit_latch

* start the SR latches from DEC low: a noiseless transient keeps the metastable
* operating point that the solver otherwise finds
.ic v(dec)=0 v(ldec)=0
.options method=gear reltol=1e-4
.control
set num_threads=1
save v(dec) v(ldec) v(vdd) v(s1op) v(s1on) v(s2op) v(s2on)

* stage offsets: gain from a 2 mV step, then two Newton steps to the zero crossing
let vstep = 0
let a1 = 0
let a2 = 0
let vos1 = 0
let vos2 = 0
let probe = 2e-3
let o1base = 0
let o2base = 0
let lo0 = -10e-3
let hi0 = 10.1e-3
let llo0 = -150e-3
let lhi0 = 151e-3
let lo = lo0
let hi = hi0
let llo = llo0
let lhi = lhi0
let mid = 0
let lmid = 0
let dec_end = 0
let ldec_end = 0
let vdd_end = 0
op
let o1base = v(s1op) - v(s1on)
let o2base = v(s2op) - v(s2on)
alterparam vstep = $&probe
reset
op
let a1 = (v(s1op) - v(s1on) - o1base) / probe
let a2 = (v(s2op) - v(s2on) - o2base) / probe
let vos1 = -o1base / a1
let vos2 = -o2base / a2
destroy all
repeat 2
  alterparam vstep = $&vos1
  reset
  op
  let vos1 = vos1 - (v(s1op) - v(s1on)) / a1
  destroy all
  alterparam vstep = $&vos2
  reset
  op
  let vos2 = vos2 - (v(s2op) - v(s2on)) / a2
  destroy all
end

* trip points by bisection, the whole discriminator and the latch alone side by side
* The ranges are a little lopsided so that no trial sits exactly at zero, where
* the nominal circuit is symmetric and the latch never resolves.
repeat 11
  let mid = (lo + hi) / 2
  let lmid = (llo + lhi) / 2
  alterparam vdiff = $&mid
  alterparam vlat = $&lmid
  reset
  tran 1n 100n
  meas tran dec_end find v(dec) at=99.5n
  meas tran ldec_end find v(ldec) at=99.5n
  meas tran vdd_end find v(vdd) at=99.5n
  if dec_end > vdd_end / 2
    let hi = mid
  else
    let lo = mid
  end
  if ldec_end > vdd_end / 2
    let lhi = lmid
  else
    let llo = lmid
  end
  destroy all
end

* a trip point pinned to either end of its range is not a measurement
let trip = (lo + hi) / 2
let ltrip = (llo + lhi) / 2
let inside = (trip gt lo0 + 1e-4) & (trip lt hi0 - 1e-4) & (ltrip gt llo0 + 1e-3) & (ltrip lt lhi0 - 1e-3)
let before = vos1 + vos2 / a1 + ltrip / (a1 * a2)
let after_mv = 1e3 * trip
let before_mv = 1e3 * before
let vos1_mv = 1e3 * vos1
let vos2_mv = 1e3 * vos2
let latch_mv = 1e3 * ltrip
echo "a1 = $&a1"
echo "a2 = $&a2"
echo "vos1_mv = $&vos1_mv"
echo "vos2_mv = $&vos2_mv"
echo "vos_latch_mv = $&latch_mv"
if inside
  echo "offset_after_mv = $&after_mv"
  echo "offset_before_mv = $&before_mv"
else
  echo "trip point outside the bisection range, no offset printed"
end
.endc
.end
