* shaper step response
.include "../circuits/shaper.spice"

.param qfc=160 ileak=0
.param ipk={2*qfc*1e-15/20.5n}

vdd vdd 0 {vdd}
vref_src vref_s 0 1.0
rvref vref_s vref 1k
cvref vref 0 100p
vbase_src vbase_s 0 0.6
rvbase vbase_s vbase 1k
cvbase vbase 0 100p
irefp irefp 0 0.1u
irefn 0 irefn 0.1u

* pole-zero output stand-in: 2Q over 20 ns with 2 ns and 3 ns edges, Cpz and Mpz as 0.45 pF
ix 0 x pwl(0 0 1u 0 1.002u {ipk} 1.02u {ipk} 1.023u 0)
ileakx 0 x {2*ileak}
cpz x 0 0.45p

xdut vdd 0 x vref vbase shape irefp irefn shaper

.control
set noaskquit
foreach q 0.8 4 16 80 160
  alterparam qfc = $q
  reset
  tran 1n 3u
  meas tran base find v(shape) at=0.99u
  meas tran pk max v(shape) from=1u to=3u
  meas tran xmax max v(x) from=1u to=3u
  meas tran xmin min v(x) from=1u to=3u
  meas tran v1pk max v(xdut.v1) from=1u to=3u
  let dsh = deriv(v(shape))
  meas tran tpk when dsh=0 fall=1 from=1.03u
  let g = 1000*(pk-base)/$q
  print g
  wrdata /tmp/shp/step.txt v(x) v(xdut.v1) v(shape) v(xdut.gbuf) v(xdut.fgate) v(xdut.fs)
end
.endc
.end
