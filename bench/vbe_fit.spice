* vbe_fit: VBE(T) of the npn13G2 tiles fitted to VG0, eta and m, and the Kuijk flat point
.include ip/kuijk.spice

* Q1 tile and eight Q2 tiles at the branch current, constant and proportional to T
.param ibranch=4u t0=300.15
Iconst 0 qc dc {ibranch}
Xconst qc 0 0 descurve_npn_tile
Bptat1 0 q1 I={ibranch*(temper+273.15)/t0}
X1 q1 0 0 descurve_npn_tile
Bptat2 0 q2 I={ibranch*(temper+273.15)/t0}
X2a q2 0 0 descurve_npn_tile
X2b q2 0 0 descurve_npn_tile
X2c q2 0 0 descurve_npn_tile
X2d q2 0 0 descurve_npn_tile
X2e q2 0 0 descurve_npn_tile
X2f q2 0 0 descurve_npn_tile
X2g q2 0 0 descurve_npn_tile
X2h q2 0 0 descurve_npn_tile

* absolute temperature as a node, since the sweep vector's name holds a dash
Bkelvin kelvin 0 V=temper+273.15

.control
  dc temp -40 125 5
  let kelvin = v(kelvin)
  let vt = 1.380649e-23*kelvin/1.602176634e-19

  * least squares on VBE - VBE0*T/T0 = VG0*(1 - T/T0) - (eta - m)*VT*ln(T/T0)
  let x1 = 1 - kelvin/300.15
  let x2 = -vt*ln(kelvin/300.15)
  meas dc vbe0_const find v(qc) at=27
  meas dc vbe0_ptat find v(q1) at=27
  let yc = v(qc) - vbe0_const*kelvin/300.15
  let yp = v(q1) - vbe0_ptat*kelvin/300.15
  let s11 = mean(x1*x1)
  let s12 = mean(x1*x2)
  let s22 = mean(x2*x2)
  let det = s11*s22 - s12*s12
  let vg0 = (mean(x1*yc)*s22 - mean(x2*yc)*s12)/det
  let eta = (s11*mean(x2*yc) - s12*mean(x1*yc))/det
  let vg0_ptat = (mean(x1*yp)*s22 - mean(x2*yp)*s12)/det
  let eta_less_m = (s11*mean(x2*yp) - s12*mean(x1*yp))/det
  let m = eta - eta_less_m
  let residual_mv = 1000*vecmax(abs(yc - vg0*x1 - eta*x2))
  let residual_ptat_mv = 1000*vecmax(abs(yp - vg0_ptat*x1 - eta_less_m*x2))

  * unshunted Kuijk: R1/R3 that zeroes d/dT at 27 C, and the voltage it gives
  let dvbe = v(q1) - v(q2)
  let slope_vbe = deriv(v(q1))
  let slope_dvbe = deriv(dvbe)
  let gain = -slope_vbe/slope_dvbe
  let flat = v(q1) + gain*dvbe
  meas dc r1_over_r3 find gain at=27
  meas dc flat_v find flat at=27
  meas dc dvbe_mv find dvbe at=27
  let dvbe_mv = 1000*dvbe_mv
  print vg0 eta m vg0_ptat residual_mv residual_ptat_mv vbe0_ptat dvbe_mv r1_over_r3 flat_v
.endc
.end
