* Llavo eye model, noise of the p0 phase driver at its crossing
.include corner.spice
.include cells.spice
.include levels.spice
.option rshunt=1e12
.options itl2=1000
.csparam half={vdd/2}
.csparam low={0.2*vdd}
.csparam high={0.8*vdd}

* BENCH PHASE
* Held at its trip point the dcc and qtrim chain has so much gain that neither the DC sweep
* nor the operating point converges, so the phase driver takes the bench phase directly.
Vin ck0_src 0 dc 0 ac 1 pulse(0 {vdd} 20p 25p 25p 55p 160p)
Rck0 ck0_src ti0 50
Vdds vdds 0 {vdd}

* PHASE DRIVER
Xph0 ti0 p0 vdds 0 phdrv

* LOADS
* Two dummies and the gates of both muxes, with static data.
Xld0 p0 0 ckdummy
Xls0 p0 0 ckdummy
Xmuxc vdds 0 vdds 0 0 vdds 0 vdds p0 0 0 0 mc mcn vdds 0 mux4
Xmuxp 0 vdds 0 vdds vdds 0 vdds 0 p0 0 0 0 mp mpn vdds 0 mux4
Cw_ti0 ti0 0 {0.15f*cfactor*wirescale}
Cw_p0 p0 0 {0.15f*cfactor*wirescale}
Cw_mc mc 0 {0.15f*cfactor*wirescale}
Cw_mcn mcn 0 {0.15f*cfactor*wirescale}
Cw_mp mp 0 {0.15f*cfactor*wirescale}
Cw_mpn mpn 0 {0.15f*cfactor*wirescale}

.include solver.spice

* The first pass runs under KLU, since at fast the dummies' gate-only devices leave the sparse
* solver a singular matrix at the operating point. KLU gives no noise analysis, so a second pass
* takes the noise without it, started from the first pass's node voltages.
.control
if noise_pass > 0
  alter vin dc = crossing_v
  noise v(p0) vin dec 5 1meg 100g
  print onoise_total
else
  tran 0.25p 400p
  meas tran t20 when v(p0)=$&low rise=2
  meas tran t80 when v(p0)=$&high rise=2
  let slew = (high - low) / (t80 - t20)
  echo "slew_v_per_s = $&slew"
  let tlast = time[length(time)-1]
  echo "last_time = $&tlast"
  dc vin 0.25 0.45 0.002
  meas dc crossing when v(p0)=$&half
  echo "crossing_v = $&crossing"
  alter vin dc = crossing
  op
  print all
end
.endc
.end
