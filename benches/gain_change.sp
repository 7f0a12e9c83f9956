noaquad gain_change: shunt and tap ordering on every gain-code change, LO running
.include $ROOT/spice/ifamp.spice
.include $ROOT/spice/lpf.spice
.include $ROOT/spice/noaquad.spice
.include $ROOT/benches/fixture.spice
.param amp=10m phi=0 dcin=0 srccm=0.35 code1=0 code0=0 iqsel=0 fif=1meg
.param rampfrom=1 tramp=1n stepamp=0 tstep=0
.param next1=0 next0=0 tcode=1.3u

* Margins are in ns and must be positive: shunt_first is the new shunt's
* lead over the new tap, tap_first the old tap's lead over the old shunt.
* Code 3 has no shunt, so those changes have one margin only.
.control
set num_threads=1
echo "# from to shunt_first_ns tap_first_ns" > gain_change_points.txt
set taps = ( tap1 tap2 tap4 tap8 )
set shunts = ( shunt1 shunt2 shunt4 none )
set shunt_min = 1000
set tap_min = 1000
foreach from 0 1 2 3
  foreach to 0 1 2 3
    if $from ne $to
      let high = floor($from / 2)
      let low = $from - 2 * high
      alterparam code1 = $&high
      alterparam code0 = $&low
      let high = floor($to / 2)
      let low = $to - 2 * high
      alterparam next1 = $&high
      alterparam next0 = $&low
      reset
      tran 10n 2u 0 1n
      let half = v(vdd)[0] / 2
      set half = "$&half"
      let index = $from + 1
      set index = "$&index"
      set old_tap = $taps[$index]
      set old_shunt = $shunts[$index]
      let index = $to + 1
      set index = "$&index"
      set new_tap = $taps[$index]
      set new_shunt = $shunts[$index]
      set shunt_first = -
      set tap_first = -
      if $to lt 3
        meas tran lead trig v(xdut.xif.$new_shunt) val=$half rise=1 td=1.3u targ v(xdut.xif.$new_tap) val=$half rise=1 td=1.3u
        let lead_ns = lead * 1e9
        set shunt_first = "$&lead_ns"
        if lead_ns lt $shunt_min
          set shunt_min = "$&lead_ns"
        end
      end
      if $from lt 3
        meas tran lead trig v(xdut.xif.$old_tap) val=$half fall=1 td=1.3u targ v(xdut.xif.$old_shunt) val=$half fall=1 td=1.3u
        let lead_ns = lead * 1e9
        set tap_first = "$&lead_ns"
        if lead_ns lt $tap_min
          set tap_min = "$&lead_ns"
        end
      end
      echo "$from $to $shunt_first $tap_first" >> gain_change_points.txt
    end
  end
end
echo "shunt_first_min_ns = $shunt_min"
echo "tap_first_min_ns = $tap_min"
.endc
.end
