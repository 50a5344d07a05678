Model parameters, static transfer and droop of the sampling head
* The head tables of the channel model come from this deck. Each of ten 80 ns slots takes
* one sample of a DC level, holds it on CM as long as the channel does, transfers it to CS in a
* P2 of the DAC driver and reads CS 35 ns later, when the channel latches its first decision.
* The first five slots sample 0.040 to 0.296 V in steps of 64 mV through MS, the next five the
* same levels through MC. A last slot samples 0.168 V through MS, holds it on CM for 100 ns
* more and then holds CS for the 610 ns up to the channel's last decision, which gives both
* droops.
* The deck keeps the channel's transient options and its truncation tolerance of 1, because
* the charge that MX leaves on CM depends on the steps taken across its falling gate. At
* slow_cold a reltol of 3e-5 lowers CS by up to 0.44 mV, so the tables follow the channel
* testbench's integration rather than a tighter one. Shifting every slot by 1 ns moves CS by
* under 5 uV. The bow of the static transfer, under 0.1 mV on CS, leaves at most 0.02 mV
* between the levels and the line through its neighbours.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include benches/isolation_wells.inc

* buffer for the latch phase, as the DAC driver's gate drives LT
* The netlist of a command bench holds only the kit cells that its blocks use, so the
* buffer is written out here.
.subckt latch_buffer OUT IN VDD VSS
xfirst_n middle IN VSS VSS sg13_lv_nmos w=0.74u l=0.13u
xfirst_p middle IN VDD VDD sg13_lv_pmos w=1.12u l=0.13u
xsecond_n OUT middle VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
xsecond_p OUT middle VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
.ends latch_buffer
.include benches/transient_options.inc
.option trtol=1

* slot timing
* CLKC rises 1 ns before the CLKS pulse and stays high, so R resets CS until the transfer. The
* strobe falls 31.7 ns before the P2 with XFER, as in the channel testbench, where it falls 3.3 ns
* after a rising CLKC edge and the handshake takes three more cycles.
.param slot=80n slots=10 clks_rise=7n read_delay=35n master_hold=100n slave_hold=610n
.param strobe={clks_rise + 5n} transfer={strobe + 31.7n} read={transfer + read_delay}
.param droop_transfer={slots * slot + transfer + master_hold}
.param stop={droop_transfer + read_delay + slave_hold + 1n}

* supplies and bias
vdd VDD 0 {vdd}
ibias IBIAS 0 10u
xbias IBIAS NB VDD 0 bias

* sample clock, one pulse per slot, armed before each
* ARM falls 0.4 ns after the rising CLKS edge, as the sequencer drops it. Held high, it keeps
* the clock gate's latch high when CLKS falls, which changes the gated clock's falling edge and
* lowers CS by 0.15 mV at slow_hot.
vclks clks_source 0 pulse(0 {vdd} {clks_rise} 50p 50p 4.95n {slot} {slots + 1})
rclks clks_source CLKS 50
varm ARM 0 pulse(0 {vdd} {clks_rise - 5n} 50p 50p 5.35n {slot} {slots + 1})
vcals CALS 0 pwl(0 0 {5 * slot} 0 {5 * slot + 50p} {vdd} {10 * slot} {vdd} {10 * slot + 50p} 0)

* input and calibration levels through 50 ohm
* Both carry the slot's level and move to the next one 10 ns after the strobe.
vin vin_source 0 pwl(0 0.040 {0 * slot + strobe + 10n} 0.040 {0 * slot + strobe + 10.1n} 0.104
+ {1 * slot + strobe + 10n} 0.104 {1 * slot + strobe + 10.1n} 0.168
+ {2 * slot + strobe + 10n} 0.168 {2 * slot + strobe + 10.1n} 0.232
+ {3 * slot + strobe + 10n} 0.232 {3 * slot + strobe + 10.1n} 0.296
+ {4 * slot + strobe + 10n} 0.296 {4 * slot + strobe + 10.1n} 0.040
+ {5 * slot + strobe + 10n} 0.040 {5 * slot + strobe + 10.1n} 0.104
+ {6 * slot + strobe + 10n} 0.104 {6 * slot + strobe + 10.1n} 0.168
+ {7 * slot + strobe + 10n} 0.168 {7 * slot + strobe + 10.1n} 0.232
+ {8 * slot + strobe + 10n} 0.232 {8 * slot + strobe + 10.1n} 0.296
+ {9 * slot + strobe + 10n} 0.296 {9 * slot + strobe + 10.1n} 0.168)
rin vin_source VIN 50
rcal vin_source VCAL 50

* conversion clock, high except for two P2 phases a slot
* The first P2 latches SRST, so R resets CS in the P1 that follows. The second carries the
* transfer, 100 ns later in the last slot.
vclkc clkc_high 0 {vdd}
vclkc_reset clkc_reset clkc_high pulse(0 {-vdd} 1n 50p 50p 4.95n {slot} {slots + 1})
vclkc_transfer clkc_transfer clkc_reset pulse(0 {-vdd} {transfer - 25p} 50p 50p 4.95n {slot} {slots})
vclkc_droop clkc_source clkc_transfer pulse(0 {-vdd} {droop_transfer - 25p} 50p 50p 4.95n)
rclkc clkc_source CLKC 50

* sequencer levels, where the sequencer moves them in the channel
* That is 0.4 ns after the rising CLKC edge that comes 5 ns before the transfer. SRST falls
* with XFER and rises after the read, ahead of the next slot's first P2.
vsrst srst_slots 0 pulse({vdd} 0 {transfer - 4.6n} 50p 50p {read_delay + 5n} {slot} {slots})
vsrst_droop SRST srst_slots pulse(0 {-vdd} {droop_transfer - 4.6n} 50p 50p {stop})
vxfer xfer_slots 0 pulse(0 {vdd} {transfer - 4.6n} 50p 50p 9.95n {slot} {slots})
vxfer_droop XFER xfer_slots pulse(0 {vdd} {droop_transfer - 4.6n} 50p 50p 9.95n)
vdac_controls DAC_CONTROL 0 0

* sampling head with the follower on CS, and the DAC driver for R, T and TB
xdriver CLKS ARM CALS VIN VCAL X GS GC GD GH WS WC WX VDD 0 strobe_driver
xsampler VIN VCAL X GS GC GD GH T TB R CM CS WS WC WX VDD 0 sampler
xwells WS WC WX VDD 0 isolation_wells
xswitches CLKC SRST XFER DAC_CONTROL DAC_CONTROL DAC_CONTROL DAC_CONTROL R T TB CH CL SH SHB RS LT_DRIVER VDD 0
+ dac_driver
xsignal CS INP IBIAS VDD 0 follower

* comparator as the follower's load, tracking
* Its input pair loads the follower enough to move CS by 0.14 mV at slow_hot against a plain
* capacitor. The other input sits on a follower at mid range. The DAC switch gates stay low.
vreference_gate reference_gate 0 0.07
xreference reference_gate INN IBIAS VDD 0 follower
vlatch latch_in 0 0
xlatch LT latch_in VDD 0 latch_buffer
xcomparator INP INN LT COMP NB VDD 0 comparator

* wire loads of the top cell
cwire_inp INP 0 5f
cwire_inn INN 0 5f

* deck constants for the control section
vsupply_read supply_read 0 {vdd}
vread_delay read_delay 0 {read_delay}
vslave_hold slave_hold 0 {slave_hold}

.save v(CLKS) v(CLKC) v(CM) v(CS) v(supply_read) v(read_delay) v(slave_hold)
.tran 50p {stop} 0 5n

.control
set num_threads=1
echo "running the head transient"
run

* levels and paths of the slots, 1 for MC
compose levels values 0.040 0.104 0.168 0.232 0.296 0.040 0.104 0.168 0.232 0.296
compose paths values 0 0 0 0 0 1 1 1 1 1
let half = v(supply_read)[0] / 2
let delay = v(read_delay)[0]
let failures = 0

* read CS in every slot
echo "# head path level_v cs_v hold_s read_s, droop master_v_per_s slave_v_per_s" > model_head.txt
let slot_index = 0
while slot_index < 10
  let strobe_at = -1
  let transfer_at = -1
  let cs_read = -1
  let clks_count = slot_index + 1
  let clkc_count = 2 * slot_index + 2
  meas tran strobe_at when v(CLKS)=$&half fall=$&clks_count
  meas tran transfer_at when v(CLKC)=$&half fall=$&clkc_count
  if strobe_at > 0 and transfer_at > 0
    let read_at = transfer_at + delay
    meas tran cs_read find v(CS) at=$&read_at
  end
  if strobe_at < 0 or transfer_at < 0 or cs_read < -0.5
    let failures = failures + 1
    echo "error: no strobe, transfer or read in slot $&slot_index"
  end
  let hold = transfer_at - strobe_at
  let path = paths[slot_index]
  let level = levels[slot_index]
  echo "head $&path $&level $&cs_read $&hold $&delay" >> model_head.txt
  let slot_index = slot_index + 1
end

* read both droops in the last slot
* CM is read from 2 ns after the strobe to 0.5 ns before the transfer, CS from the read to
* the channel's last decision.
let strobe_at = -1
let transfer_at = -1
meas tran strobe_at when v(CLKS)=$&half fall=11
meas tran transfer_at when v(CLKC)=$&half fall=22
let master_early = -1
let master_late = -1
let slave_early = -1
let slave_late = -1
if strobe_at > 0 and transfer_at > 0
  let master_from = strobe_at + 2n
  let master_to = transfer_at - 0.5n
  let slave_from = transfer_at + delay
  let slave_to = slave_from + v(slave_hold)[0]
  meas tran master_early find v(CM) at=$&master_from
  meas tran master_late find v(CM) at=$&master_to
  meas tran slave_early find v(CS) at=$&slave_from
  meas tran slave_late find v(CS) at=$&slave_to
end
if master_early < -0.5 or master_late < -0.5 or slave_early < -0.5 or slave_late < -0.5
  let failures = failures + 1
  echo "error: no droop read in the last slot"
end
let master_droop = (master_late - master_early) / (master_to - master_from)
let slave_droop = (slave_late - slave_early) / (slave_to - slave_from)
echo "droop $&master_droop $&slave_droop" >> model_head.txt
echo "head_failures = $&failures"
.endc
.end
