# settling bench started from the wrong filter charge

Starting the settling transient from the operating point left the lowpass at the instantaneous IF value, up to 260 mV from its 20 mV average, so the bench needed 50 us of lead-in before the step and ran for 400 us per corner. An .ic on the output pins alone was worse: the OTA was held against the forced outputs, its summing nodes moved by about 0.2 V in the operating point, and the capacitors took that error with them (the pins started at -107 mV where +101 mV was set, typ).

The .ic now also holds both summing nodes at the output common mode, so each capacitor starts with the charge of the 20 mV state computed from the chain's DC gain. The pins start within 7 mV of that state, 5 us of lead-in is enough, and the run is 156 us per phase.
