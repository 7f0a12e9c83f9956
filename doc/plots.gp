# the datasheet's plots, made by `make datasheet` from the files that the
# benches leave in a run folder; gnuplot -e "run='DIR'; out='DIR'" doc/plots.gp

if (!exists("run")) run = 'build/signoff/noaquad/spec'
if (!exists("out")) out = 'doc/images'
if (!exists("records")) records = 'doc/runs'

set terminal pngcairo size 640,400 font ",10" noenhanced
set grid
set key top right
corners = "typ slow fast"

# IF amplifier gain and phase for the four codes
set output out.'/gain.png'
set multiplot layout 2,1 title 'IF amplifier, typ'
set logscale x
set format x "%.0s%c"
set xlabel ""
set ylabel "gain (dB)"
plot for [code=0:3] sprintf('%s/gain/typ/gain_sweep_%d.txt', run, code) \
    using 1:2 with lines title sprintf('code %d', code)
set xlabel "frequency (Hz)"
set ylabel "phase (deg)"
plot for [code=0:3] sprintf('%s/gain/typ/gain_sweep_%d.txt', run, code) \
    using 1:3 with lines title sprintf('code %d', code)
unset multiplot

# differential loop gains at typ
set output out.'/loops.png'
set xrange [10:1e9]
set multiplot layout 2,1 title 'loop gains, typ'
set xlabel ""
set ylabel "|T| (dB)"
set key bottom left
magnitude(re, im) = 20 * log10(sqrt(re**2 + im**2))
phase(re, im) = 180 / pi * atan2(im, re)
plot for [code in "00 01 10 11"] sprintf('%s/stability/typ/loop_if_dm_%s.txt', run, code) \
    using 1:(magnitude($2, $3)) with lines title 'IF, code '.code, \
    sprintf('%s/stability/typ/loop_lp_dm.txt', run) using 1:(magnitude($2, $3)) with lines title 'lowpass'
set xlabel "frequency (Hz)"
set ylabel "phase of T (deg)"
plot for [code in "00 01 10 11"] sprintf('%s/stability/typ/loop_if_dm_%s.txt', run, code) \
    using 1:(phase($2, $3)) with lines title 'IF, code '.code, \
    sprintf('%s/stability/typ/loop_lp_dm.txt', run) using 1:(phase($2, $3)) with lines title 'lowpass'
unset multiplot
set key top right
set autoscale x

# input-referred noise density, LO static with the folded IF share
set output out.'/noise.png'
set logscale xy
set xlabel "frequency (Hz)"
set ylabel "input-referred density (nV/sqrt(Hz))"
plot for [corner in corners] sprintf('%s/noise/%s/noise_input_density.txt', run, corner) \
    using 1:2 with lines title corner
unset logscale

# output after a 20 to 40 mV step, averaged over each LO cycle
set output out.'/step.png'
set format x "%g"
set xlabel "time after the step (us)"
set ylabel "outp - outn (mV)"
set key bottom right
plot for [corner in corners] sprintf('%s/settling/%s/step_points.txt', run, corner) \
    using 1:($2 * 1000) with lines title corner

# DC output against amplitude at 18 dB, transistors over the model at typ
set output out.'/amplitude.png'
set xlabel "input amplitude (mV peak differential)"
set ylabel "outp - outn (mV)"
set key top left
plot records.'/model-amplitude.txt' using 1:($2 * 1000) with lines title 'model, typ', \
    for [corner in corners] sprintf('%s/linearity/%s/linearity_points.txt', run, corner) \
    using ($1 * 1000):($2 * 1000) with points title 'transistors, '.corner

# DC output against phase at 40 mV and 18 dB, transistors over the model at typ
set output out.'/phase.png'
set xlabel "input phase against lo_i (deg)"
set ylabel "outp - outn (mV)"
set xrange [0:360]
set xtics 30
set key bottom left
plot records.'/model-phase.txt' using 1:($2 * 1000) with lines title 'model, I', \
    records.'/model-phase.txt' using 1:($3 * 1000) with lines title 'model, Q', \
    records.'/model-chain.txt' using ($1 == 0 ? $2 : NaN):($3 * 1000) with points pt 7 title 'transistors, I', \
    records.'/model-chain.txt' using ($1 == 1 ? $2 : NaN):($3 * 1000) with points pt 5 title 'transistors, Q'
