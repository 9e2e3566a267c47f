Input pair candidates, pfet_g5v0d10v5 at ss

* Kit models linked into the run folder by make
.lib combined/sky130.lib.spice ss
.param supply = 3.0
.param wp = 100 lp = 4

* Source and bulk at the supply, drain held below mid-rail, gate swept
VS s 0 {supply}
VG g 0 {supply - 1} ac 1
VD d 0 {supply / 2 - 0.75}
XM d g s s sky130_fd_pr__pfet_g5v0d10v5 w={wp} l={lp}

* Drain current as a voltage, for the noise analysis
HS sense 0 VD 1

.control
set noaskquit
set num_threads = 1

* Candidates (um) and drain currents (A)
foreach l 2 4 6
  foreach w 25 37.5 50 75 100 150 200
    alterparam wp = $w
    alterparam lp = $l
    reset

    * Hot: gm, gate capacitance and noise at each current
    option temp = 70
    foreach current 0.3u 0.45u 0.6u 0.75u 0.9u 1.2u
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
    foreach current 0.3u 0.45u 0.6u 0.75u 0.9u 1.2u
      meas dc vg_set when id=$current cross=last
      echo "cold $w $l $current $&vg_set"
    end
  end
end
.endc

.end
