* model bench, block parameters: the IF amplifier's response at 1 MHz and its
* odd harmonics for each gain code, with the mixer as its load and the LO
* static, the lowpass's response from the mixer output to the pins, and the
* test mode's DC step at each gain code from operating points.
* G and v_out0 come from lowpass_dc.spice, whose .control block runs first.
.param amp=0 phi=0 dcin=0 srccm=0.35 code1=1 code0=1 iqsel=0 fif=1meg
.param rampfrom=1 tramp=1n stepamp=0 tstep=0
.param next1=0 next0=0 tcode=1

.control
set num_threads=1
echo "# gain_lp out_zero" > model_lowpass_dc.txt
echo "$gain_lp $out_zero" >> model_lowpass_dc.txt

* 1 to 99 MHz in 2 MHz steps: the fundamental and the odd harmonics
echo "# code frequency re im" > model_if.txt
foreach code 0 1 2 3
  let high = floor($code / 2)
  let low = $code - 2 * high
  alterparam code1 = $&high
  alterparam code0 = $&low
  reset
  ac lin 50 1meg 99meg
  let h = (v(xdut.ifp) - v(xdut.ifn)) / (v(srcp) - v(srcn))
  let count = length(h)
  let k = 0
  while k < count
    let f = real(frequency[k])
    let re = real(h[k])
    let im = imag(h[k])
    echo "$code $&f $&re $&im" >> model_if.txt
    let k = k + 1
  end
end

* lowpass magnitude from the mixer output to the pins, for its time constant
alterparam code1 = 1
alterparam code0 = 1
reset
ac dec 20 100 1meg
let h = (v(outp) - v(outn)) / (v(xdut.mxp) - v(xdut.mxn))
echo "# frequency magnitude" > model_lowpass_ac.txt
let count = length(h)
let k = 0
while k < count
  let f = real(frequency[k])
  let m = mag(h[k])
  echo "$&f $&m" >> model_lowpass_ac.txt
  let k = k + 1
end

* DC step with the LO static (lo_i and lo_q low), against the output at rest
* and the chain's DC gain at 18 dB from the source
echo "# chain_dc" > model_chain_dc.txt
echo "$chain_dc" >> model_chain_dc.txt
echo "# code tshort tinj vout" > model_dcstep.txt
reset
op
let out = v(outp) - v(outn)
echo "3 0 0 $&out" >> model_dcstep.txt
alterparam tsh = 1
alterparam tin = 1
foreach code 0 1 2 3
  let high = floor($code / 2)
  let low = $code - 2 * high
  alterparam code1 = $&high
  alterparam code0 = $&low
  reset
  op
  let out = v(outp) - v(outn)
  echo "$code 1 1 $&out" >> model_dcstep.txt
end
.endc
