noaquad stability: IF and lowpass loop gains, broken at the OTA probes, through the parents
.include $ROOT/spice/ifamp.spice
.include $ROOT/spice/lpf.spice
.param code1=0 code0=0

* supply and bias
vdd vdd 0 dc {vdd}
iref iref 0 dc 10u
xbias vdd 0 iref vcm ib_if ib_lp bias

* IF amplifier, driven from 1 kohm per side
vsp srcp 0 dc 0.35
vsn srcn 0 dc 0.35
rsp srcp inp 1k
rsn srcn inn 1k
vg1 g1 0 dc {code1*vdd}
vg0 g0 0 dc {code0*vdd}
xif vdd 0 inp inn ifp ifn g1 g0 vcm ib_if ifamp

* mixer and LO driver between the amplifiers, lo_i held high so the
* straight pair connects ifp to mxp
vloi lo_i 0 dc {vdd}
vloq lo_q 0 dc 0
viq iq 0 dc 0
xlo vdd 0 lo_i lo_q iq lo lob lodrv
xmix vdd 0 ifp ifn mxp mxn lo lob mixer
xcwmp mxp 0 cparasitic c=15f
xcwmn mxn 0 cparasitic c=15f
xlp vdd 0 mxp mxn outp outn vcm ib_lp lpf

* output load
rlp outp 0 100k
rln outn 0 100k
clp outp 0 5p
cln outn 0 5p

* current injection at the pins beyond the probes
iifp 0 ifp dc 0 ac 0
iifn 0 ifn dc 0 ac 0
ilpp 0 outp dc 0 ac 0
ilpn 0 outn dc 0 ac 0

.control
set num_threads=1
set wr_singlescale

* Each loop takes two ac runs: the probe voltages on (tv), then a current at
* the pins (ti). Middlebrook's double injection combines them into the loop
* gain t, which stays right although the break sees no low-to-high impedance step.

* IF loops at every gain code; margins come from benches/post/stability.tcl
foreach code 00 01 10 11
  let high = floor($code / 10)
  let low = $code - 10 * high
  alterparam code1 = $&high
  alterparam code0 = $&low
  reset
  foreach mode 0 1
    if $mode eq 0
      set sign = -1
      set phase = 180
      set name = dm
    else
      set sign = 1
      set phase = 0
      set name = cm
    end
    alter @v.xif.xota.vprobep[acmag] = 1
    alter @v.xif.xota.vproben[acmag] = 1
    alter @v.xif.xota.vproben[acphase] = $phase
    alter @iifp[acmag] = 0
    alter @iifn[acmag] = 0
    ac dec 40 1k 10g
    set vplot = $curplot
    alter @v.xif.xota.vprobep[acmag] = 0
    alter @v.xif.xota.vproben[acmag] = 0
    alter @iifp[acmag] = 1
    alter @iifn[acmag] = 1
    alter @iifn[acphase] = $phase
    ac dec 40 1k 10g
    let tv = -({$vplot}.v(xif.xota.op) + $sign * {$vplot}.v(xif.xota.on)) / ({$vplot}.v(ifp) + $sign * {$vplot}.v(ifn))
    let ir = i(v.xif.xota.vprobep) + $sign * i(v.xif.xota.vproben)
    let ti = -ir / (2 + ir)
    let t = (tv * ti - 1) / (tv + ti + 2)
    wrdata loop_if_{$name}_{$code}.txt t
    if $mode eq 0
      if $code eq 00
        let beta = ({$vplot}.v(xif.sumn) - {$vplot}.v(xif.sump)) / ({$vplot}.v(ifp) - {$vplot}.v(ifn))
        let gain_db = db(t[0] / beta[0])
        set if_open_loop_db = "$&gain_db"
      end
    end
  end
end
echo "if_open_loop_db = $if_open_loop_db"

* lowpass loops
alter @iifp[acmag] = 0
alter @iifn[acmag] = 0
foreach mode 0 1
  if $mode eq 0
    set sign = -1
    set phase = 180
    set name = dm
  else
    set sign = 1
    set phase = 0
    set name = cm
  end
  alter @v.xlp.xota.vprobep[acmag] = 1
  alter @v.xlp.xota.vproben[acmag] = 1
  alter @v.xlp.xota.vproben[acphase] = $phase
  alter @ilpp[acmag] = 0
  alter @ilpn[acmag] = 0
  ac dec 40 10 1g
  set vplot = $curplot
  alter @v.xlp.xota.vprobep[acmag] = 0
  alter @v.xlp.xota.vproben[acmag] = 0
  alter @ilpp[acmag] = 1
  alter @ilpn[acmag] = 1
  alter @ilpn[acphase] = $phase
  ac dec 40 10 1g
  let tv = -({$vplot}.v(xlp.xota.op) + $sign * {$vplot}.v(xlp.xota.on)) / ({$vplot}.v(outp) + $sign * {$vplot}.v(outn))
  let ir = i(v.xlp.xota.vprobep) + $sign * i(v.xlp.xota.vproben)
  let ti = -ir / (2 + ir)
  let t = (tv * ti - 1) / (tv + ti + 2)
  wrdata loop_lp_{$name}.txt t
end
.endc
.end
