Shaper step response held 40 us, residue and peaking time at codes 0 and 63
.param iu=16.67n n0=13 xstep=0.73
.param ib0={iu*(n0+0.5)} ib63={iu*(n0+63.5)}
.option method=gear

* SUPPLY AND REFERENCES
Vdd vdd 0 {vdd}
Vcm vcm 0 0.55
Vva va 0 0.41

* DAC CURRENT AT CODES 0 AND 63
Iib0 ib0 0 {ib0}
Iib63 ib63 0 {ib63}

* X STEP OF 60 FC, 5 NS EDGE
Vx x 0 pwl(0 0.4 10u 0.4 10.005u {0.4+xstep})
Vrst rst 0 pwl(0 {vdd} 4u {vdd} 4.005u 0)

X0 x out0 va vcm ib0 rst vdd 0 shaper
X63 x out63 va vcm ib63 rst vdd 0 shaper
Cnext0 out0 0 0.5p
Cnext63 out63 0 0.5p

.control
set num_threads=1
save out0 out63 x0.a x0.v1 x0.v2 x63.a x63.v1 x63.v2
tran 20n 50u 0 50n
let ok = 1
let worst = 0
foreach code 0 63
  let base = -1
  let pk = -1
  let tpk = -1
  let tail = -1
  meas tran base find v(out{$code}) at=9.9u
  meas tran pk max v(out{$code}) from=10u to=20u
  meas tran tpk max_at v(out{$code}) from=10u to=20u
  meas tran tail find v(out{$code}) at=50u
  if base > 0 & pk > base + 0.05 & tpk > 10u
    let res = abs(tail - base)/(pk - base)*100
    if res > worst
      let worst = res
    end
    let tpeak_us_code{$code} = (tpk - 10u)*1e6
    let peak_mv_code{$code} = (pk - base)*1e3
  else
    let ok = 0
  end
end
if ok = 1
  let residue_pct = worst
  print residue_pct
  print tpeak_us_code0
  print tpeak_us_code63
  print peak_mv_code0
  print peak_mv_code63
end
.endc
.end
