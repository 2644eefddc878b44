lovage-lna two-port views with noise parameters from 0.1 to 10 GHz
.include cells/lna_core.spice
.include cells/lna_bias.spice
.include cells/lna_bypass.spice
.include cells/lna.spice
.include cells/ld_coil.spice
.include cells/lna_top.spice
.include benches/board.spice

* bypass pin, 0 for high gain and low power and 1 for bypass, while the board's lp_pin selects low power
.param bypass_pin=0

* supply, enable and mode
Vsup supply 0 {vdd}
Ren supply en 1k
Vbypass bypass_drive 0 {bypass_pin * vdd}
Rbypass bypass_drive bypass 1k
xlp supply lp lp_level
xboard rf_in rf_out supply en bypass lp board

* 50 ohm ports at the board's connectors
V1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
V2 rf_out 0 dc 0 ac 1 portnum 2 z0 50

* a second board for the noise runs, from a tuned source into a noiseless load
* The source's L and C make no noise, so each run gives the noise figure at one more source admittance, and the
* noise parameters follow from five of them. The board has pins of its own, so the port board adds no noise to it.
* Lfeed gives the node between Csource and Cblk a dc path, without which the operating point needs source
* stepping and lands off the port board's, and it is counted in the source admittance.
Ren_noise supply en_noise 1k
Rbypass_noise bypass_drive bypass_noise 1k
xlp_noise supply lp_noise lp_level
xnoise_board noise_in noise_out supply en_noise bypass_noise lp_noise board
Vnoise emf 0 dc 0 ac 1
Rsource emf source_mid 50
Lsource source_mid source_tail 1e-15
Csource source_tail noise_in 1
Lfeed noise_in 0 1
xload noise_out load50

.control
set num_threads=1
op
let i_core = -v.xboard.xlna.vld#branch
let bypass_share = v(bypass) / v(supply)
let lp_share = v(lp) / v(supply)
write op.raw i_core bypass_share lp_share

* S-parameters on a 20 MHz grid that holds the band's edges and centre
sp lin 496 0.1e9 10e9
write views_sparam.raw S_1_1 S_2_1 S_1_2 S_2_2

* hold the source resistor at 290 K whatever the corner temperature
let source_dtemp = 16.85 - @rsource[temp]
alter @rsource[dtemp] = source_dtemp

* source admittances of the noise runs
* 2 nH is inductive above 1 GHz and 10 pF capacitive below it, so every frequency sees both signs of reactance.
setplot const
compose source_ohm values 50 100 25 50 50
compose source_henry values 1e-15 1e-15 1e-15 2e-9 1e-15
compose source_farad values 1 1 1 1 10e-12

* one noise run for each source, with the source as it was set
set run = 0
while $run < 5
  alter rsource = const.source_ohm[$run]
  alter lsource = const.source_henry[$run]
  alter csource = const.source_farad[$run]
  noise v(noise_out) Vnoise lin 496 0.1e9 10e9
  setplot previous
  write noise_{$run}.raw inoise_spectrum
  let r_source = @rsource[resistance]
  let l_source = @lsource[inductance]
  let c_source = @csource[capacitance]
  let l_feed = @lfeed[inductance]
  let source_kelvin = @rsource[temp] + @rsource[dtemp] + 273.15
  write source_{$run}.raw r_source l_source c_source l_feed source_kelvin
  let next = $run + 1
  set run = "$&next"
end
.endc
.end
