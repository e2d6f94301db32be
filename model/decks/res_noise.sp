* Sciburst model check: does the kit's res_high_po make thermal noise in .noise?
* Hand-written. The nulling resistor RZN as netlisted, alone from node n to ground, fed by a
* noiseless AC current source. Its output noise at n, read at 1 kHz, must be (4 k T R)^0.5; the
* model bench compares the two (R from the passives run).
@HEADER@
Iin 0 n dc 0 ac 1
XR n 0 0 sky130_fd_pr__res_high_po_0p69 L=@RZN_L@ mult=1 m=1
.control
set num_threads=1
noise v(n) iin dec 1 1k 10k
setplot noise1
let onoise_nv = onoise_spectrum[0]*1e9
print onoise_nv
.endc
.end
