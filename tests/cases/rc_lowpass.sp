rc low-pass for the wrdata reader test
* ----------------------------------------------------------------------------
* rc_lowpass.sp    first-order reference, f3db 159.155 kHz
* ----------------------------------------------------------------------------

vin in  0   dc 0 ac 1
r1  in  out 1k
c1  out 0   1n

.control
set num_threads=1
ac dec 10 1k 100meg
wrdata rc_lowpass_ac.txt real(v(out)) imag(v(out))
.endc
.end
