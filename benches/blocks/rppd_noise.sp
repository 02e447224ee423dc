rppd_noise: does the kit's rppd make thermal noise in .noise?
* One 125 kOhm unit of the divider, its resistance from an .op at 1 V and its noise from .noise;
* noise_ratio is the simulated noise voltage over sqrt(4kTR). A noiseless resistor reads 0.
xr1 a 0 0 rppd w=0.5e-6 l=245.9e-6 b=0 m=1
vin in 0 dc 1 ac 1
rfeed in a 1e15
xr2 b 0 0 rppd w=0.5e-6 l=245.9e-6 b=0 m=1
vtest b 0 dc 1
* the simulation temperature as a node voltage, for kT
btemp celsius 0 v = temper
rtemp celsius 0 1meg
.control
op
let r_ohm = 1/abs(i(vtest))
let kelvin = v(celsius) + 273.15
noise v(a) vin lin 3 1k 3k
setplot noise1
let vn = onoise_spectrum[0]
let noise_ratio = vn/sqrt(4*1.380649e-23*op1.kelvin*op1.r_ohm)
print noise_ratio
.endc
.end
