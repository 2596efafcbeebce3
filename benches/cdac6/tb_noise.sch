v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
*  tb_noise.sch         sampled noise of the top plate
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {cdac6.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} -120 -140 0 0 {name=l1 lab=VIN}
C {devices/lab_pin.sym} -120 -100 0 0 {name=l2 lab=VCM}
C {devices/lab_pin.sym} -120 -60 0 0 {name=l3 lab=VREFP}
C {devices/lab_pin.sym} -120 -20 0 0 {name=l4 lab=VREFN}
C {devices/lab_pin.sym} -120 20 0 0 {name=l5 lab=VSUB}
C {devices/lab_pin.sym} -120 60 0 0 {name=l6 lab=SAMPLE_TOP}
C {devices/lab_pin.sym} -120 100 0 0 {name=l7 lab=SAMPLE}
C {devices/lab_pin.sym} -120 140 0 0 {name=l8 lab=DH[31:0],DM[15:0],DL[14:0]}
C {devices/lab_pin.sym} 120 -140 0 1 {name=l9 lab=TOP}
C {devices/lab_pin.sym} 120 100 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 120 140 0 1 {name=l11 lab=0}
C {devices/vsource.sym} -1200 -400 0 0 {name=VDD value="\{vdd\}"}
C {devices/lab_pin.sym} -1200 -430 0 0 {name=lp0 lab=VDD}
C {devices/gnd.sym} -1200 -370 0 0 {name=lg0}
C {devices/vsource.sym} -1040 -400 0 0 {name=VREFP value="\{vdd\}"}
C {devices/lab_pin.sym} -1040 -430 0 0 {name=lp1 lab=VREFP}
C {devices/gnd.sym} -1040 -370 0 0 {name=lg1}
C {devices/vsource.sym} -880 -400 0 0 {name=VREFN value="0"}
C {devices/lab_pin.sym} -880 -430 0 0 {name=lp2 lab=VREFN}
C {devices/gnd.sym} -880 -370 0 0 {name=lg2}
C {devices/vsource.sym} -720 -400 0 0 {name=VSUB value="0"}
C {devices/lab_pin.sym} -720 -430 0 0 {name=lp3 lab=VSUB}
C {devices/gnd.sym} -720 -370 0 0 {name=lg3}
C {devices/vsource.sym} -560 -400 0 0 {name=VCMS value="\{vdd/2\}"}
C {devices/lab_pin.sym} -560 -430 0 0 {name=lp4 lab=VCM}
C {devices/lab_pin.sym} -560 -370 0 0 {name=lp6 lab=VCMS}
C {devices/vsource.sym} -400 -400 0 0 {name=VIN value="dc \{vdd/2\} ac 0"}
C {devices/lab_pin.sym} -400 -430 0 0 {name=lp5 lab=VIN}
C {devices/gnd.sym} -400 -370 0 0 {name=lg5}
C {devices/vsource.sym} -1200 -200 0 0 {name=VSAMPLE_TOP value="dc 0 pwl(0 0 1 0)"}
C {devices/lab_pin.sym} -1200 -230 0 0 {name=lp8 lab=SAMPLE_TOP}
C {devices/gnd.sym} -1200 -170 0 0 {name=lg6}
C {devices/vsource.sym} -1040 -200 0 0 {name=VSAMPLE value="dc 0 pwl(0 0 1 0)"}
C {devices/lab_pin.sym} -1040 -230 0 0 {name=lp9 lab=SAMPLE}
C {devices/gnd.sym} -1040 -170 0 0 {name=lg7}
C {devices/vsource.sym} -880 -200 0 0 {name=VDH[31:0] value="\{vdd\}"}
C {devices/lab_pin.sym} -880 -230 0 0 {name=lp10 lab=DH[31:0]}
C {devices/gnd.sym} -880 -170 0 0 {name=lg8}
C {devices/vsource.sym} -720 -200 0 0 {name=VDM[15:0] value="0"}
C {devices/lab_pin.sym} -720 -230 0 0 {name=lp11 lab=DM[15:0]}
C {devices/gnd.sym} -720 -170 0 0 {name=lg9}
C {devices/vsource.sym} -560 -200 0 0 {name=VDL[14:0] value="0"}
C {devices/lab_pin.sym} -560 -230 0 0 {name=lp12 lab=DL[14:0]}
C {devices/gnd.sym} -560 -170 0 0 {name=lg10}
C {devices/code_shown.sym} 300 -1100 0 0 {name=sources only_toplevel=false value="* Test currents across the VIN gates for the sizing analyses
IN0 VIN xdut.b[0] dc 0 ac 0
IN1 VIN xdut.b[1] dc 0 ac 0
IN2 VIN xdut.b[2] dc 0 ac 0
IN3 VIN xdut.b[3] dc 0 ac 0
IN4 VIN xdut.b[4] dc 0 ac 0
IN5 VIN xdut.b[5] dc 0 ac 0
IN6 VIN xdut.b[6] dc 0 ac 0
IN7 VIN xdut.b[7] dc 0 ac 0
IN8 VIN xdut.b[8] dc 0 ac 0
IN9 VIN xdut.b[9] dc 0 ac 0
IN10 VIN xdut.b[10] dc 0 ac 0
IN11 VIN xdut.b[11] dc 0 ac 0
IN12 VIN xdut.b[12] dc 0 ac 0
IN13 VIN xdut.b[13] dc 0 ac 0
IN14 VIN xdut.b[14] dc 0 ac 0
IN15 VIN xdut.b[15] dc 0 ac 0
IN16 VIN xdut.b[16] dc 0 ac 0
IN17 VIN xdut.b[17] dc 0 ac 0
IN18 VIN xdut.b[18] dc 0 ac 0
IN19 VIN xdut.b[19] dc 0 ac 0
IN20 VIN xdut.b[20] dc 0 ac 0
IN21 VIN xdut.b[21] dc 0 ac 0
IN22 VIN xdut.b[22] dc 0 ac 0
IN23 VIN xdut.b[23] dc 0 ac 0
IN24 VIN xdut.b[24] dc 0 ac 0
IN25 VIN xdut.b[25] dc 0 ac 0
IN26 VIN xdut.b[26] dc 0 ac 0
IN27 VIN xdut.b[27] dc 0 ac 0
IN28 VIN xdut.b[28] dc 0 ac 0
IN29 VIN xdut.b[29] dc 0 ac 0
IN30 VIN xdut.b[30] dc 0 ac 0
IN31 VIN xdut.b[31] dc 0 ac 0
IN32 VIN xdut.b[32] dc 0 ac 0
IN33 VIN xdut.b[33] dc 0 ac 0
IN34 VIN xdut.b[34] dc 0 ac 0
IN35 VIN xdut.b[35] dc 0 ac 0
IN36 VIN xdut.b[36] dc 0 ac 0
IN37 VIN xdut.b[37] dc 0 ac 0
IN38 VIN xdut.b[38] dc 0 ac 0
IN39 VIN xdut.b[39] dc 0 ac 0
IN40 VIN xdut.b[40] dc 0 ac 0
IN41 VIN xdut.b[41] dc 0 ac 0
IN42 VIN xdut.b[42] dc 0 ac 0
IN43 VIN xdut.b[43] dc 0 ac 0
IN44 VIN xdut.b[44] dc 0 ac 0
IN45 VIN xdut.b[45] dc 0 ac 0
IN46 VIN xdut.b[46] dc 0 ac 0
IN47 VIN xdut.b[47] dc 0 ac 0
IN48 VIN xdut.b[48] dc 0 ac 0
IN49 VIN xdut.b[49] dc 0 ac 0
IN50 VIN xdut.b[50] dc 0 ac 0
IN51 VIN xdut.b[51] dc 0 ac 0
IN52 VIN xdut.b[52] dc 0 ac 0
IN53 VIN xdut.b[53] dc 0 ac 0
IN54 VIN xdut.b[54] dc 0 ac 0
IN55 VIN xdut.b[55] dc 0 ac 0
IN56 VIN xdut.b[56] dc 0 ac 0
IN57 VIN xdut.b[57] dc 0 ac 0
IN58 VIN xdut.b[58] dc 0 ac 0
IN59 VIN xdut.b[59] dc 0 ac 0
IN60 VIN xdut.b[60] dc 0 ac 0
IN61 VIN xdut.b[61] dc 0 ac 0
IN62 VIN xdut.b[62] dc 0 ac 0
IN63 VIN xdut.b[63] dc 0 ac 0
* Noise of the VIN gates. The extracted block leaves no place for a source
* in series with a gate, so each is its Norton form, a current across the
* gate from VIN to its plate. The top switch gets its source in series,
* ENTOP under VCMS in its VCM line.
GN0 VIN xdut.b[0] NZ0 0 1
GN1 VIN xdut.b[1] NZ1 0 1
GN2 VIN xdut.b[2] NZ2 0 1
GN3 VIN xdut.b[3] NZ3 0 1
GN4 VIN xdut.b[4] NZ4 0 1
GN5 VIN xdut.b[5] NZ5 0 1
GN6 VIN xdut.b[6] NZ6 0 1
GN7 VIN xdut.b[7] NZ7 0 1
GN8 VIN xdut.b[8] NZ8 0 1
GN9 VIN xdut.b[9] NZ9 0 1
GN10 VIN xdut.b[10] NZ10 0 1
GN11 VIN xdut.b[11] NZ11 0 1
GN12 VIN xdut.b[12] NZ12 0 1
GN13 VIN xdut.b[13] NZ13 0 1
GN14 VIN xdut.b[14] NZ14 0 1
GN15 VIN xdut.b[15] NZ15 0 1
GN16 VIN xdut.b[16] NZ16 0 1
GN17 VIN xdut.b[17] NZ17 0 1
GN18 VIN xdut.b[18] NZ18 0 1
GN19 VIN xdut.b[19] NZ19 0 1
GN20 VIN xdut.b[20] NZ20 0 1
GN21 VIN xdut.b[21] NZ21 0 1
GN22 VIN xdut.b[22] NZ22 0 1
GN23 VIN xdut.b[23] NZ23 0 1
GN24 VIN xdut.b[24] NZ24 0 1
GN25 VIN xdut.b[25] NZ25 0 1
GN26 VIN xdut.b[26] NZ26 0 1
GN27 VIN xdut.b[27] NZ27 0 1
GN28 VIN xdut.b[28] NZ28 0 1
GN29 VIN xdut.b[29] NZ29 0 1
GN30 VIN xdut.b[30] NZ30 0 1
GN31 VIN xdut.b[31] NZ31 0 1
GN32 VIN xdut.b[32] NZ32 0 1
GN33 VIN xdut.b[33] NZ33 0 1
GN34 VIN xdut.b[34] NZ34 0 1
GN35 VIN xdut.b[35] NZ35 0 1
GN36 VIN xdut.b[36] NZ36 0 1
GN37 VIN xdut.b[37] NZ37 0 1
GN38 VIN xdut.b[38] NZ38 0 1
GN39 VIN xdut.b[39] NZ39 0 1
GN40 VIN xdut.b[40] NZ40 0 1
GN41 VIN xdut.b[41] NZ41 0 1
GN42 VIN xdut.b[42] NZ42 0 1
GN43 VIN xdut.b[43] NZ43 0 1
GN44 VIN xdut.b[44] NZ44 0 1
GN45 VIN xdut.b[45] NZ45 0 1
GN46 VIN xdut.b[46] NZ46 0 1
GN47 VIN xdut.b[47] NZ47 0 1
GN48 VIN xdut.b[48] NZ48 0 1
GN49 VIN xdut.b[49] NZ49 0 1
GN50 VIN xdut.b[50] NZ50 0 1
GN51 VIN xdut.b[51] NZ51 0 1
GN52 VIN xdut.b[52] NZ52 0 1
GN53 VIN xdut.b[53] NZ53 0 1
GN54 VIN xdut.b[54] NZ54 0 1
GN55 VIN xdut.b[55] NZ55 0 1
GN56 VIN xdut.b[56] NZ56 0 1
GN57 VIN xdut.b[57] NZ57 0 1
GN58 VIN xdut.b[58] NZ58 0 1
GN59 VIN xdut.b[59] NZ59 0 1
GN60 VIN xdut.b[60] NZ60 0 1
GN61 VIN xdut.b[61] NZ61 0 1
GN62 VIN xdut.b[62] NZ62 0 1
GN63 VIN xdut.b[63] NZ63 0 1
* Noise samples read from files that the control block writes. filesource
* sets no breakpoints, where a PWL source cuts the step after every corner.
* Its lines are read into 512 characters, so each file holds 22 columns.
ENTOP VCMS 0 NZTOP 0 1
ANOISEA [NZTOP NZ0 NZ1 NZ2 NZ3 NZ4 NZ5 NZ6 NZ7 NZ8 NZ9 NZ10 NZ11 NZ12 NZ13 NZ14 NZ15 NZ16 NZ17 NZ18 NZ19 NZ20] noise_a
ANOISEB [NZ21 NZ22 NZ23 NZ24 NZ25 NZ26 NZ27 NZ28 NZ29 NZ30 NZ31 NZ32 NZ33 NZ34 NZ35 NZ36 NZ37 NZ38 NZ39 NZ40 NZ41 NZ42] noise_b
ANOISEC [NZ43 NZ44 NZ45 NZ46 NZ47 NZ48 NZ49 NZ50 NZ51 NZ52 NZ53 NZ54 NZ55 NZ56 NZ57 NZ58 NZ59 NZ60 NZ61 NZ62 NZ63] noise_c
.model noise_a filesource (file=\\"noise_a.txt\\" amplstep=false
+ amploffset=[0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0]
+ amplscale=[1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1])
.model noise_b filesource (file=\\"noise_b.txt\\" amplstep=false
+ amploffset=[0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0]
+ amplscale=[1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1])
.model noise_c filesource (file=\\"noise_c.txt\\" amplstep=false
+ amploffset=[0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0]
+ amplscale=[1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1])
* Test current into TOP, the forced gate of the top switch and the
* temperature, for the sizing analyses
ITOP 0 TOP dc 0 ac 0
VGATE GATE 0 dc 0
RGATE GATE xdut.xtop_g 1e15
BTEMP TEMPC 0 V = temper
* Step bound of the event transient, set by the control block
.model stepbound_m stepbound
NSTEP 0 stepbound_m"}
C {devices/code_shown.sym} 1400 -1300 0 0 {name=osdi only_toplevel=false value="tcleval(* The step bound of the events, built by make beside the decks
.control
pre_osdi [file normalize [xschem get current_dirname]/../../build/osdi/stepbound.osdi]
.endc
)"}
C {devices/code_shown.sym} 1400 -1100 0 0 {name=control only_toplevel=false value="* 60 sampling events after six that settle the block. noise_scale scales
* every source, and 0 gives the spread of noiseless events. Without noise
* the held level of the bootstrapped switch settles to about 1 uV of its
* final value only by the sixth event.
.param events=60 noise_scale=1
.option reltol=1e-4
* KLU factors the extracted block's matrix many times faster than
* the default sparse solver, with the same tolerances.
.option klu
.csparam events_c=\{events\}
.csparam vdd_c=\{vdd\}
.csparam scale_c=\{noise_scale\}
.control
set num_threads=1
* The A devices would lower trtol to 1 for the whole circuit, and xtrtol
* keeps the default of 7.
set xtrtol=7
setplot new
set sizing = $curplot

* Noise files of zeros, so that filesource finds them, with all their
* columns, at the first analysis. filesource reads its file again at the
* start of every analysis.
let idle = vector(2) * 2 - 1
let quiet = idle * 0
setscale idle
set wr_singlescale
wrdata noise_a.txt quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet
wrdata noise_b.txt quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet
wrdata noise_c.txt quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet
unset wr_singlescale
unlet quiet
let supply = vdd_c
let common = supply / 2
let units = 64
let events = events_c
let warmup = 6
let scale = scale_c
let boltzmann = 1.380649e-23

* Level of the gate G of the closed top switch, which is bootstrapped and
* so has no DC level of its own
alter @vsample_top[pwl] = [ 0 0 1n 0 1.1n $&supply ]
alter @vsample[pwl] = [ 0 0 1n 0 1.1n $&supply ]
tran 0.02n 10n 0 0.05n
let gate_level = v(xdut.xtop_g)[length(time) - 1]
let kelvin_level = v(tempc)[0] + 273.15
set last = $curplot
setplot $sizing
let gate_on = \{$last\}.gate_level
let kelvin = \{$last\}.kelvin_level
destroy $last

* Tracking held at DC: SAMPLE and SAMPLE_TOP high, G forced to its level
alter @vsample_top[pwl] = [ 0 $&supply 1 $&supply ]
alter @vsample[pwl] = [ 0 $&supply 1 $&supply ]
alter vsample_top dc = $&supply
alter vsample dc = $&supply
alter vgate dc = $&gate_on
alter rgate = 1m

* On-resistance of every VIN gate: a unit current across each at 1 kHz,
* where the unit capacitors are open
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  alter @in\{$i\}[acmag] = 1
end
ac lin 1 1k 1k
let r_all = vector(64) * 0
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let r_all[$i] = abs(\\"xdut.b[$i]\\")
end
set last = $curplot
setplot $sizing
let r_vin = \{$last\}.r_all

* Capacitance of every plate from the same currents at 1 MHz, where TOP
* is held by the top switch
ac lin 1 1meg 1meg
let c_all = vector(64) * 0
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let c_all[$i] = imag(1 / \\"xdut.b[$i]\\") / (2 * pi * 1meg)
  alter @in\{$i\}[acmag] = 0
end
set last = $curplot
setplot $sizing
let c_plate = \{$last\}.c_all

* On-resistance of the top switch and capacitance of TOP, from a unit
* current into TOP at 1 kHz and 1 MHz
alter @itop[acmag] = 1
ac lin 1 1k 1k
set last = $curplot
setplot $sizing
let r_top = abs(\{$last\}.top)
ac lin 1 1meg 1meg
set last = $curplot
setplot $sizing
let c_top = imag(1 / \{$last\}.top) / (2 * pi * 1meg)
alter @itop[acmag] = 0

* Tracking time constant of TOP from the phase of VIN to TOP at 1 MHz
alter @vin[acmag] = 1
ac lin 1 1meg 1meg
set last = $curplot
setplot $sizing
let tau = 1 / (2 * pi * 1meg * tan(ph(\{$last\}.top)))
alter @vin[acmag] = 0

* Noise densities at 1 kHz. At TOP only the top switch reaches the output
* there, and at a plate only its own VIN gate. The 63 data slices are one
* cell, so each gate takes the density of plate 0 scaled by its own
* resistance; plate 63 is the terminating slice. ngspice has no noise
* analysis under KLU, so these three run with the sparse solver.
option sparse
noise v(top) vin lin 1 1k 1k
set last = $curplot
setplot $sizing
let s_top = \{$last\}.onoise_spectrum ^ 2
noise v(xdut.b[0]) vin lin 1 1k 1k
set last = $curplot
setplot $sizing
let s_slice = \{$last\}.onoise_spectrum ^ 2
noise v(xdut.b[63]) vin lin 1 1k 1k
set last = $curplot
setplot $sizing
let s_term = \{$last\}.onoise_spectrum ^ 2
option klu
let s_vin = s_slice * r_vin / r_vin[0]
let s_vin[63] = s_term

* Step: a fifth of the smallest RC, the top switch with TOP or a VIN gate
* with its plate. Each source is linear between samples spaced NT, as
* trnoise draws, with the variance S/(2 NT) of its density S.
let bound = r_top * c_top
if vecmin(r_vin * c_plate) lt bound
  let bound = vecmin(r_vin * c_plate)
end
let nt = 1p * floor(bound / 5 / 1p)
let sigma_top = sqrt(s_top / (2 * nt)) * scale
let sigma_vin = sqrt(s_vin / r_vin ^ 2 / (2 * nt)) * scale

* Timing of an event: SAMPLE_TOP high for three time constants, the sources
* on until 1 ns after it falls, when G is down, then the plates settle on
* VIN for six of their time constants and TOP is read. SAMPLE stays high,
* so the plates stay on VIN: the charge on TOP is fixed once the top switch
* is open, and moving the plates to the references would only shift the
* held level by the same amount in every event.
let track = nt * ceil(3 * tau / nt)
let release = nt * ceil(1n / nt)
let relax = nt * ceil(6 * vecmax(r_vin * c_plate) / nt)
if relax lt 2n
  let relax = nt * ceil(2n / nt)
end
let read = track + release + relax
let period = read + nt * ceil(0.5n / nt)
let start = nt * ceil(2n / nt)
let edge = 0.1n
let total = warmup + events
let stop = start + total * period
let steps = floor((track + release) / nt)
let sized = (gate_on gt common) * (s_top gt 0) * (vecmin(s_vin) gt 0) * (r_top gt 0) * (vecmin(r_vin) gt 0) * (c_top gt 0) * (vecmin(c_plate) gt 0) * (tau gt 0) * (nt gt 0)

* SAMPLE_TOP as PWL points, four corners an event
let corners = vector(8 * total)
let k = floor(corners / 8)
let r = corners - 8 * k
let origin = start + k * period
let times = origin + (r eq 2) * edge + (r eq 4) * track + (r eq 6) * (track + edge)
let levels = supply * ((r eq 3) + (r eq 5))
let strobe = (r - 2 * floor(r / 2) eq 0) * times + (r - 2 * floor(r / 2) eq 1) * levels

* Noise samples on a grid of NT inside each event's window, zero at both
* ends of it and outside, from the run's seed. filesource reads memory
* outside its rows when the time leaves them, so a quiet event before the
* first and one after the last take the rows past both ends of the run.
let rows = vector((total + 2) * (steps + 1))
let k = floor(rows / (steps + 1)) - 1
let j = rows - (k + 1) * (steps + 1)
let grid = start + k * period + j * nt
let mask = (j gt 0) * (j lt steps) * (k ge 0) * (k lt total)
let nz_top = mask * sgauss(rows) * sigma_top
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let nz\{$i\} = mask * sgauss(rows) * sigma_vin[$i]
end
setscale grid
set wr_singlescale
wrdata noise_a.txt nz_top nz0 nz1 nz2 nz3 nz4 nz5 nz6 nz7 nz8 nz9 nz10 nz11 nz12 nz13 nz14 nz15 nz16 nz17 nz18 nz19 nz20
wrdata noise_b.txt nz21 nz22 nz23 nz24 nz25 nz26 nz27 nz28 nz29 nz30 nz31 nz32 nz33 nz34 nz35 nz36 nz37 nz38 nz39 nz40 nz41 nz42
wrdata noise_c.txt nz43 nz44 nz45 nz46 nz47 nz48 nz49 nz50 nz51 nz52 nz53 nz54 nz55 nz56 nz57 nz58 nz59 nz60 nz61 nz62 nz63
unset wr_singlescale
unlet corners k r origin times levels rows j grid mask nz_top
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  unlet nz\{$i\}
end

alter @vsample_top[pwl] = strobe
alter @vsample[pwl] = [ 0 $&supply 1 $&supply ]
alter vsample_top dc = 0
alter vsample dc = $&supply
alter rgate = 1e15

* The step may not exceed NT while the sources are on, so that every
* sample is seen, from one coarse step before each window. Between the
* windows the plates settle and TOP holds, and the step is left to the
* truncation error up to about the plate's time constant, 5 NT.
let coarse = 5 * nt
let lead = start - coarse
let window = coarse + (steps + 1) * nt
alter @nstep[fine] = $&nt
alter @nstep[coarse] = $&coarse
alter @nstep[start] = $&lead
alter @nstep[period] = $&period
alter @nstep[open] = 0
alter @nstep[close] = $&window
save top xdut.xtop_g
tran 0.1n $&stop 0 $&coarse
set last = $curplot

* Held top plate at the end of each counted event, and G when the
* sources stop
let index = vector(length(time))
let finish = time[length(time) - 1]
let wanted = \{$sizing\}.events
let held = vector(wanted) * 0
let released = vector(wanted) * 0
let counted = 0
let m = 0
let first = \{$sizing\}.start + \{$sizing\}.warmup * \{$sizing\}.period + \{$sizing\}.read
let period = \{$sizing\}.period
let relax = \{$sizing\}.relax
while m lt wanted
  let moment = first + m * period
  if finish ge moment
    let after = vecmin(index + length(time) * (time lt moment))
    let held[$&m] = v(top)[after - 1] + (v(top)[after] - v(top)[after - 1]) * (moment - time[after - 1]) / (time[after] - time[after - 1])
    let after = vecmin(index + length(time) * (time lt moment - relax))
    let released[$&m] = v(xdut.xtop_g)[after]
    let counted = counted + 1
  end
  let m = m + 1
end
* One row an event. wrdata writes a vector against the scale of its plot, so
* the held values go to a plot of their own whose scale is the event
* number; against time it would read past the end of held.
set counts = $curplot
setplot new
let event = vector(\{$counts\}.wanted)
let held = \{$counts\}.held
setscale event
wrdata held.txt held
setplot $counts

* Figures. sampled_uv is printed only when every event was read and every
* source was sized.
let held_events = counted
print held_events
let time_points = length(time)
print time_points
let sized = \{$sizing\}.sized
if (counted eq wanted) & (sized gt 0.5) & (wanted gt 1)
  let average = mean(held)
  let sampled_uv = sqrt(mean((held - average) ^ 2) * counted / (counted - 1)) * 1e6
  print sampled_uv
  let pedestal_mv = (average - \{$sizing\}.common) * 1e3
  print pedestal_mv
  let gate_release_v = vecmax(released)
  print gate_release_v
end
setplot $sizing
let ktc_uv = sqrt(boltzmann * kelvin / c_top) * 1e6
print ktc_uv
let nt_ps = nt * 1e12
print nt_ps
let track_ns = track * 1e9
print track_ns
let period_ns = period * 1e9
print period_ns
let tau_top_ns = tau * 1e9
print tau_top_ns
let c_top_pf = c_top * 1e12
print c_top_pf
let r_top_ohm = r_top
print r_top_ohm
let r_vin_kohm = vecmax(r_vin) / 1e3
print r_vin_kohm
let r_vin_min_kohm = vecmin(r_vin) / 1e3
print r_vin_min_kohm
let c_plate_ff = vecmin(c_plate) * 1e15
print c_plate_ff
let vin_rc_ps = vecmin(r_vin * c_plate) * 1e12
print vin_rc_ps
let top_rc_ps = r_top * c_top * 1e12
print top_rc_ps
let top_density_nv = sqrt(s_top) * 1e9
print top_density_nv
let vin_density_nv = sqrt(vecmax(s_vin)) * 1e9
print vin_density_nv
let top_excess = s_top / (4 * boltzmann * kelvin * r_top)
print top_excess
let vin_excess = vecmax(s_vin / (4 * boltzmann * kelvin * r_vin))
print vin_excess
let gate_on_v = gate_on
print gate_on_v
.endc"}
