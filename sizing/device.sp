Single devices for the front-end sizing, g5v0d10v5 at ss and ff

* Kit models linked into the run folder by make
.lib combined/sky130.lib.spice ss
.param supply = 3.0
.param wp = 100 lp = 4

* Pair candidate: source and bulk at the supply, drain held below mid-rail, gate swept
VS s 0 {supply}
VG g 0 {supply - 1} ac 1
VD d 0 {supply / 2 - 0.75}
XM d g s s sky130_fd_pr__pfet_g5v0d10v5 w={wp} l={lp}

* Drain current as a voltage, for the noise analysis
HS sense 0 VD 1

* Mirror and cascode units, 4/4 um, each source and bulk on its own rail
* The gate and drain sources of the PMOS unit are taken from its source, so both read as magnitudes.
VSP sp 0 {supply}
VGP sp gp 1.1
VDP sp dp 1.5
XMP dp gp sp sp sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
VGN gn 0 0.8
VDN dn 0 1.5
XMN dn gn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4

.control
set noaskquit
set num_threads = 1

* Candidates (um) and drain currents (A)
foreach l 2 4 6
  foreach w 2 5 10 15 25 37.5 50 75 100 150 200
    alterparam wp = $w
    alterparam lp = $l
    reset

    * Hot: gm, gate capacitance and noise at each current
    option temp = 70
    foreach current 0.08u 0.1u 0.12u 0.15u 0.2u 0.3u 0.45u 0.6u 0.75u 0.9u 1.2u
      destroy all
      dc vg 0.5 3.0 0.002
      let id = i(vd)
      let gm = -deriv(id)
      meas dc vg_set when id=$current cross=last
      meas dc gm_set find gm when id=$current cross=last
      set vg_text = "$&vg_set"
      set gm_text = "$&gm_set"
      alter vg dc = $vg_text
      ac lin 1 1k 1k
      let cgg = abs(imag(i(vg))) / (2 * pi * 1e3)
      set cgg_text = "$&cgg"

      * Input noise at 10 Hz and 1 kHz, and from 10 Hz to 10 kHz
      noise v(sense) vg dec 10 10 10k
      set total_text = "$&inoise_total"
      setplot noise1
      let vn10 = inoise_spectrum[0]
      let vn1k = inoise_spectrum[20]
      set vn10_text = "$&vn10"
      set vn1k_text = "$&vn1k"
      echo "hot $w $l $current $vg_text $gm_text $cgg_text $vn10_text $vn1k_text $total_text"
    end

    * Cold: gate voltage at each current, for the headroom
    option temp = 0
    destroy all
    dc vg 0.5 3.0 0.002
    let id = i(vd)
    foreach current 0.08u 0.1u 0.12u 0.15u 0.2u 0.3u 0.45u 0.6u 0.75u 0.9u 1.2u
      meas dc vg_set when id=$current cross=last
      echo "cold $w $l $current $&vg_set"
    end
  end
end

* Cold: saturation voltage of the 4/4 um units
* The saturated current is the straight line through |Vds| = 1.0 V and 1.5 V, so that channel-length
* modulation is not read as a soft knee. The row gives the |Vds| where the current is 95 % of that line.
option temp = 0
foreach current 0.025u 0.05u 0.1u 0.2u 0.4u 0.8u
  destroy all

  * Set each gate for the current at |Vds| = 1.5 V
  alter vdp dc = 1.5
  alter vdn dc = 1.5
  dc vgp 0.3 2.5 0.001
  let idp = -i(vdp)
  meas dc vgp_set when idp=$current cross=1
  set vgp_text = "$&vgp_set"
  dc vgn 0.3 2.5 0.001
  let idn = -i(vdn)
  meas dc vgn_set when idn=$current cross=1
  set vgn_text = "$&vgn_set"
  alter vgp dc = $vgp_text
  alter vgn dc = $vgn_text

  * Sweep each drain and find the 95 % point
  dc vdp 0 1.6 0.001
  let idp = -i(vdp)
  meas dc ip_mid find idp at=1.0
  meas dc ip_end find idp at=1.5
  let ratio = idp / (ip_mid + (ip_end - ip_mid) * (v(sp, dp) - 1.0) / 0.5)
  meas dc vsat_p when ratio=0.95 cross=1
  echo "cold sat pfet 4 4 $current $vgp_text $&vsat_p"
  dc vdn 0 1.6 0.001
  let idn = -i(vdn)
  meas dc in_mid find idn at=1.0
  meas dc in_end find idn at=1.5
  let ratio = idn / (in_mid + (in_end - in_mid) * (v(dn) - 1.0) / 0.5)
  meas dc vsat_n when ratio=0.95 cross=1
  echo "cold sat nfet 4 4 $current $vgn_text $&vsat_n"
end

* Substrate current of the pair candidates at ff, 3.6 V, with the kit's ff and low passive parameters
* The corner is fixed when a circuit is read, so the ff circuit is typed in here as a second circuit.
* The source is fed with each current and the drain held 1.6 V below it, about the largest |Vds| of A1's pair.
* Rows start with hot or cold like the others, because make keeps only such lines of the log.
circbyline Pair candidate at ff
circbyline .param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
circbyline .include combined/continuous/parameters_fet_ff.spice
circbyline .include combined/continuous/parameters_res_low.spice
circbyline .include combined/continuous/parameters_cap_low.spice
circbyline .include combined/continuous/models_global.spice
circbyline .include combined/continuous/models_fet.spice
circbyline .param supply = 3.6 wp = 100 lp = 4
circbyline VB b 0 {supply}
circbyline VG g 0 {supply / 2}
circbyline IS b s 0.1u
circbyline ED x 0 s 0 1
circbyline VD x d 1.6
circbyline XM d g s b sky130_fd_pr__pfet_g5v0d10v5 w={wp} l={lp}
circbyline .end
save @m.xm.msky130_fd_pr__pfet_g5v0d10v5[isub]
foreach l 2 4 6
  foreach w 2 5 10 15 25 37.5 50 75 100 150 200
    alterparam wp = $w
    alterparam lp = $l
    reset

    * Read isub hot and cold at each current
    foreach celsius 70 0
      option temp = $celsius
      set corner = cold
      if $celsius > 30
        set corner = hot
      end
      foreach current 0.08u 0.1u 0.12u 0.15u 0.2u 0.3u 0.45u 0.6u 0.75u 0.9u 1.2u
        destroy all
        alter is dc = $current
        op
        echo "$corner ff $w $l $current $&@m.xm.msky130_fd_pr__pfet_g5v0d10v5[isub]"
      end
    end
  end
end
.endc

.end
