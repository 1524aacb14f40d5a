* amp_ac: loop gain of pump5v_amp's two loops, VDDP loaded with 0 to 0.4 mA
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vrefs 0 {vref}
Rref vrefs vref 10k
Vfull fulls 0 0
Rfull fulls full 1k
Isink vddp 0 0

* LOOP BREAKS
* Each loop returns into a gate, so a series voltage source alone measures its gain.
Vbr rfb rtop dc 0 ac 0
Vbg sensefb sense dc 0 ac 0
Xb full vref vddp vdd vss rtop rfb sense sensefb pump5v_amp_body

* CLOSED COPY
* The whole block with the same load, whose VDDP the broken copy's operating point must match.
Isink2 vddp2 0 0
Xamp full vref vddp2 vdd vss pump5v_amp

.control
set pmmin = 1000
set gainmin = 1000
set ugbmin = 1e12
set ndrop = 0
foreach il 0 1e-4 2e-4 4e-4
  alter isink dc = $il
  alter isink2 dc = $il
  op
  let dvp = v(vddp) - v(vddp2)
  let short = v(xb.t) - v(vddp)
  set shortv = "$&short"
  echo "load $il A: VDDP $&v(vddp) V, $&short V under T, the closed copy differs by $&dvp V"
  destroy all
  foreach brk 1 2
    if $brk = 1
      alter vbr ac = 1
      alter vbg ac = 0
      ac dec 40 1k 2g
      let tl = -v(rtop)/v(rfb)
    else
      alter vbr ac = 0
      alter vbg ac = 1
      ac dec 40 1k 2g
      let tl = -v(sense)/v(sensefb)
    end
    let tdb = db(tl)
    let tph = 180*cph(tl)/pi
    meas ac gdc find tdb at=1k
    if gdc < $gainmin
      set gainmin = "$&gdc"
    end

    * DROPOUT
    * A gate loop without gain at DC has no crossover. That is dropout only if VDDP is short of T
    * (the amplifier at its rail, ss_cold, where T is within 0.15 V of VDD), and any other case of
    * it fails the margin.
    if gdc > 0
      meas ac fu when tdb=0
      meas ac phu find tph when tdb=0
      let pm = 180 + phu
      let fum = fu/1e6
      echo "load $il A, loop $brk: gain $&gdc dB, unity $&fum MHz, margin $&pm deg"
      if fum < $ugbmin
        set ugbmin = "$&fum"
      end
    else
      if $brk = 2 & $shortv > 0.02
        let pm = 180
        let nd = $ndrop + 1
        set ndrop = "$&nd"
        echo "load $il A, loop $brk: gain $&gdc dB, dropout"
      else
        let pm = -180
        echo "load $il A, loop $brk: gain $&gdc dB, no crossover"
      end
    end
    if pm < $pmmin
      set pmmin = "$&pm"
    end
    destroy all
  end
end
echo "phase_margin_deg = $pmmin"
echo "loop_gain_db = $gainmin"
echo "unity_mhz = $ugbmin"
echo "dropout_cases = $ndrop"
.endc
.end
