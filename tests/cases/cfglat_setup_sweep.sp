* cfglat_setup_sweep : tl_cfglat_1, D rising before GATE falls, swept in 1 ps steps
*
* GATE falls through half VDD at 1.5 ns. D rises through half VDD 'early'
* before that, and 'early' grows by 1 ps a run from @FIRST@ s, @COUNT@ runs.
* Q is read at 4 ns: the stored level is 1 when Q is above half VDD.
* The test fills in the lines marked with @.

@HEADER@
.param early=0 rampd=@RAMPD@ rampg=@RAMPG@

xdut @PORTS@ tl_cfglat_1
vvdd vdd 0 {vdd}
vvss vss 0 0
vgate gate 0 pwl(0 {vdd} {1.5n-rampg/2} {vdd} {1.5n+rampg/2} 0)
vd    d    0 pwl(0 0 {1.5n-early-rampd/2} 0 {1.5n-early+rampd/2} {vdd})
cq    q    0 1f

.control
set noaskquit
let early = @FIRST@
let count = 0
while count lt @COUNT@
  set shift = "$&early"
  alterparam early = $shift
  reset
  tran 5p 4.01n 0 5p
  meas tran qend FIND v(q) AT=4n
  echo "SWEEP early=$shift q=$&qend"
  destroy all
  let early = early + 1p
  let count = count + 1
end
quit
.endc
.end
