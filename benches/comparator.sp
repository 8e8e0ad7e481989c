comparator trip point, clocked as in calibration

* at reltol=1e-4 the sample-and-hold's release step scatters by 0.1 mV from trial to trial
.options reltol=1e-5
.param level=0 shift=1.5u
.param vcm={0.8*vdd - 0.25}

* supplies
* the comparator has a supply of its own so that its current can be read
VDD vdd 0 {vdd}
VDDC vdd_comparator 0 {vdd}
VSS vss 0 0

* bias
IBIAS vdd ibias 5u
RBIAS vdd ibias 100meg
XBIAS ibias ib_col ib_ota1 ib_ota2 ib_buf ib_cmp vrst vref1 vcm2 vrst2 vtl vth vdd vss bias
* unused mirror outputs
RCOL ib_col vss 100k
ROTA1 ib_ota1 vss 100k
ROTA2 ib_ota2 vss 100k
RBUF ib_buf vss 100k

* buffer output, stepped down by level between the two samples, so INP minus INM rises with level
VIN in_source 0 PWL(0 {vcm} {2.4u - shift} {vcm} {2.402u - shift} {vcm - level})
RIN in_source in 20k

* sample-and-holds
* the deck starts at 1.5 us of the read cycle, with AZ and both samples already tracking
VSHR shr_source 0 PWL(0 {vdd} {2.0u - shift} {vdd} {2.002u - shift} 0)
VSHS shs_source 0 PWL(0 {vdd} {2.0u - shift} {vdd} {2.002u - shift} 0 {2.9u - shift} 0 {2.902u - shift} {vdd} {3.5u - shift} {vdd} {3.502u - shift} 0)
RSHR shr_source shr 1k
RSHS shs_source shs 1k
XSH in outr outs shr shs vdd vss sample_hold

* comparator clocks
VAZ az_source 0 PWL(0 {vdd} {1.98u - shift} {vdd} {1.982u - shift} 0)
VLATCH latch_source 0 PWL(0 0 {3.6u - shift} 0 {3.602u - shift} {vdd})
RAZ az_source az 1k
RLATCH latch_source latch 1k

XDUT outr outs az latch cmp ib_cmp vdd_comparator vss comparator
CCMP cmp vss 10f ; logic input and wire, estimated

* the output hold stage can rest at its midpoint in the operating point and draw a crowbar current until the first decision, so it starts low
.ic v(xdut.q)=0 v(xdut.q_n)={vdd}

.control
set wr_singlescale
set wr_vecnames
save v(outr) v(outs) v(cmp) i(vddc)

* times in the deck, 1.5 us after the start of the read cycle
let t_az = 1.99e-6 - 1.5e-6
let t_latch = 3.59e-6 - 1.5e-6
let t_decide = 3.8e-6 - 1.5e-6
let t_stop = 3.9e-6 - 1.5e-6

* bisection on the level
* the two release steps of the sample-and-holds differ, so each trial also records the difference that the comparator holds, on which the trip is found
let low = -4e-3
let high = 4e-3
let resolution = 10e-6
echo "level difference output" > trials.txt
let trial = 0
let done = 0
while done = 0
  if trial = 0
    let level = low
  else
    if trial = 1
      let level = high
    else
      let level = (low + high) / 2
    end
  end
  alterparam level = $&level
  reset
  tran 1n $&t_stop 0 1n
  let inputs = v(outr) - v(outs)
  meas tran stored find inputs at=$&t_az
  meas tran held find inputs at=$&t_latch
  meas tran output find v(cmp) at=$&t_decide
  let difference = held - stored
  echo "$&level $&difference $&output" >> trials.txt
  if trial = 1
    wrdata kick.txt v(outr) v(outs) i(vddc)
  end
  * CMP sits at a rail by then, so half the lowest supply serves every corner
  if trial > 1
    if output > 0.85
      let high = level
    else
      let low = level
    end
  end
  let trial = trial + 1
  if trial > 1
    if high - low < resolution
      let done = 1
    end
  end
end
.endc
.end
