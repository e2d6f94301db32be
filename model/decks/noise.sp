* Sciburst model block run: the amplifier's input-referred noise (.noise), on the netlist that signoff gives
* Hand-written; the open-loop set-up of the bench ac (benches/ac.sp): rated load, INP at 0.5 V, an
* integrator servo (unity gain at 10 nHz) holds OUT at VDD/2 through INN. The bench's own resistors
* are noiseless (noisy=0), so the spectrum is the amplifier's. The model bench reads inoise_spectrum
* (V/sqrt(Hz) referred to INP) and integrates it; the figure is an estimate, printed as one.
@HEADER@
@CELLS@
Vsup vdd 0 {vdd}
Vmid mid 0 {vdd/2}
RL out mid 10k noisy=0
CL out 0 5p
Vinp inps 0 DC 0.5 AC 1
Rinp inps inp 1k noisy=0
Vpd pds 0 0
Rpd pds pd 1k noisy=0
Gsv 0 sv out mid 1u
Csv sv 0 16
Rsv sv 0 1e12 noisy=0
Esv innb 0 sv 0 1
Rinn innb inn 1k noisy=0
xdut vdd 0 inp inn out pd sciburst
.nodeset v(sv)=0.5 v(out)={vdd/2}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let noise_out_dc_v = v(out)
print noise_out_dc_v
noise v(out) vinp dec 20 1 100meg
setplot noise1
wrdata noise.txt inoise_spectrum
echo "noise: wrote noise.txt"
.endc
.end
