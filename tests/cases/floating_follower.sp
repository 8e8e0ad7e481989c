ideal follower whose gate floats on cother with cgs to its source

* gm 100 uS with no body effect and a noiseless load far above 1/gm, so the follower's gain is one.
* Its channel noise is the short-circuit noise of a 10 kOhm resistor (4kT/R) mirrored into the source
* by a noiseless current-controlled source. A noiseless 1 MHz low-pass of gain 10 sets the band of
* the read. cother of 1 nF holds the gate as an ideal source would.

.param gm=100u cgs=4f cother=2f
.temp 27

IFD 0 G dc 0 ac 1
RFIX G 0 1e11 noisy=0
COTHER G 0 {cother}
CGS G S {cgs}

.subckt follower G S
GM 0 S G S {gm}
RLOAD S 0 1e9 noisy=0
RCHANNEL CHANNEL 0 10k
VSENSE CHANNEL 0 0
FCHANNEL 0 S VSENSE 1
.ends

XSF G S follower

* band of the read
EBAND BAND 0 S 0 10
RBAND BAND OUT 1k noisy=0
CBAND OUT 0 159.155p ; 1 MHz with 1 kOhm

.control
set wr_singlescale
set wr_vecnames
ac lin 1 100k 100k
wrdata gain.txt v(out) v(s) v(g)
noise v(out) IFD dec 20 10 1g 1
setplot noise1
wrdata noise.txt all
.endc
.end
