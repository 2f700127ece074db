* loop: OTA loop phase margin by Tian's probe at VG, fast-charge switch open and closed (row pm_deg)
.include ip/analog.spice

Vdd   vdd_src 0 {vdd}
Rdd   vdd_src VDD 1
Vddd  VDDD 0 {vddd}
Vpd   pd_src 0 0
Rpd   pd_src PD 1k
Vkick kick_src 0 0
Rkick kick_src KICK 1k
Vfc   fc_src 0 0
Rfc   fc_src FC 1k

* the loop cut at VG: the OTA drives VG_OTA, and every device on VG (MP, its copies, the
* start-up) is on the load side
Xdut  VDD VDDD 0 PD KICK FC VREF VG VG_OTA INL INL descurve_analog_open
Cload VREF 0 2p

* Tian's probe: V(VG) = V(VG_OTA) + vi, and ii flows into VG
Vprobe VG VG_OTA dc 0 ac 0
Iprobe 0 VG dc 0 ac 0

.nodeset v(VREF)=1.2 v(xdut.VBG)=1.2

.control
  save VG_OTA VREF VDDD i(Vprobe)
  set wr_singlescale
  foreach fc_state 0 1
    if $fc_state eq 1
      alter Vfc dc = $vddd_volts
    end
    op
    set valid = 0
    if v(VREF) > 1.176 and v(VREF) < 1.224
      set valid = 1
    end
    let vddd_level = v(VDDD)
    set vddd_volts = $&vddd_level
    alter Vprobe ac = 1
    alter Iprobe ac = 0
    ac dec 40 10 100meg
    let va = v(VG_OTA)
    set voltage_run = $curplot
    alter Vprobe ac = 0
    alter Iprobe ac = 1
    ac dec 40 10 100meg
    let va = {$voltage_run}.va
    let ia = i(Vprobe)

    * guard: no file, and so no margin, for a core off its operating point
    if $valid eq 1
      wrdata tian_fc_$fc_state va ia

      * datasheet curve, T as bench/tian.py computes it
      let tian_tv = -va/(va + 1)
      let tian_ti = ia/(1 - ia)
      let loop_gain = (tian_tv*tian_ti - 1)/(tian_tv + tian_ti + 2)
      let loop_gain_db = db(loop_gain)
      let loop_phase_deg = 180/pi*cph(loop_gain)
      * a header on these two files only, so that tian_fc_* stay bare rows
      set wr_vecnames
      if $fc_state eq 1
        wrdata loop_fc_high loop_gain_db loop_phase_deg
      else
        wrdata loop_fc_low loop_gain_db loop_phase_deg
      end
      unset wr_vecnames
    end
  end
.endc
.end
