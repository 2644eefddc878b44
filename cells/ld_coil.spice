* lovage-lna drain coil

* drawn geometry, um; layout/ld_coil.tcl reads these lines
.param ld_sides = 8
.param ld_turns = 4
.param ld_width = 14
.param ld_spacing = 2
.param ld_outer = 262
.param ld_top_metal = 5
.param ld_bottom_metal = 4
.param ld_underpass_metal = 3
.param ld_underpass_width = 12

* routes from the coil's ends to the tank and vddl, um
* The macro's extraction holds their capacitance only. They are about 115 um of met5 from the core's tank strap to
* the tank pin and 285 um from the decoupling to the vddl pin, as layout/lna.tcl draws them.
.param ld_route_length = 400
.param ld_route_width = 10
.param ld_route_henry_per_um = 1e-12

* metal stack: typical sheet resistance (ohm), thickness and height of the lower face (um)
.func ld_sheet(metal) {metal == 5 ? 0.0285 : metal == 2 ? 0.125 : 0.047}
.func ld_thickness(metal) {metal == 5 ? 1.26 : metal == 2 ? 0.36 : 0.845}
.func ld_height(metal) {metal == 5 ? 5.3711 : metal == 4 ? 4.0211 : metal == 3 ? 2.7861 : 2.0061}

* constants
.param ld_pi = 3.14159265358979
.param ld_mu0 = 1.25663706e-6
.param ld_oxide_permittivity = {3.9 * 8.8541878e-12}
.param ld_frequency = 2.44e9

* skin depth in um, from the film's resistivity (sheet times thickness)
.func ld_skin_depth(sheet, thickness) {1e6 * sqrt(sheet * thickness * 1e-6 / (ld_pi * ld_frequency * ld_mu0))}

* sheet resistance at ld_frequency
* The current is taken to flow within one skin depth of a face, as in Yue and Wong's spiral model. That
* raises met5 by 36% and met3 and met4 by 22% over their sheet resistance, which is pessimistic for films
* thinner than twice the depth.
.func ld_ac_sheet(sheet, thickness) {sheet * thickness
+ / (ld_skin_depth(sheet, thickness) * (1 - exp(-thickness / ld_skin_depth(sheet, thickness))))}

* sky130_fd_pr__ind_05_125 and the met3 coil that it models, sky130_fd_pr__rf_test_coil2
.param ld_kit_oxide = 357e-15
.param ld_kit_substrate = 3.67e3
.param ld_kit_winding_series = 9.312
.param ld_kit_area = 32477
.param ld_kit_height = 2.7861

* coil from a, the outer end, to b, the inner end brought out by the underpass
* The turns are drawn in the top metal with the bottom metal beneath in parallel (bottom=0 for none). A
* sheet resistance of 0 takes the kit's typical value for that metal.
.subckt ld_coil a b sub
+ sides={ld_sides} turns={ld_turns} width={ld_width} spacing={ld_spacing} outer={ld_outer}
+ top={ld_top_metal} bottom={ld_bottom_metal} under={ld_underpass_metal} under_width={ld_underpass_width}
+ top_sheet=0 bottom_sheet=0 under_sheet=0
+ route_length={ld_route_length} route_width={ld_route_width}

* current-sheet inductance (Mohan, Hershenson, Boyd and Lee)
.param inner = {outer - 2 * turns * width - 2 * (turns - 1) * spacing}
.param mean_diameter = {(outer + inner) / 2}
.param fill = {(outer - inner) / (outer + inner)}
.param c1 = {sides == 8 ? 1.07 : 1.27}
.param c2 = {sides == 8 ? 2.29 : 2.07}
.param c3 = {sides == 8 ? 0 : 0.18}
.param c4 = {sides == 8 ? 0.19 : 0.13}
.param inductance = {ld_mu0 * turns**2 * mean_diameter * 1e-6 * c1 / 2
+ * (ln(c2 / fill) + c3 * fill + c4 * fill**2)}

* add up the centre lines, each turn a polygon of its own mean diameter
.param perimeter_factor = {sides == 8 ? 8 * (sqrt(2) - 1) : 4}
.param length = {perimeter_factor * (turns * (outer - width) - turns * (turns - 1) * (width + spacing))}
.param area = {length * width}

* pick the sheet resistances
.param top_dc = {top_sheet > 0 ? top_sheet : ld_sheet(top)}
.param bottom_dc = {bottom_sheet > 0 ? bottom_sheet : ld_sheet(bottom)}
.param under_dc = {under_sheet > 0 ? under_sheet : ld_sheet(under)}

* put the two metals in parallel, and add the underpass
.param top_ac = {ld_ac_sheet(top_dc, ld_thickness(top))}
.param bottom_ac = {ld_ac_sheet(bottom_dc, ld_thickness(bottom))}
.param stack_ac = {bottom > 0 ? top_ac * bottom_ac / (top_ac + bottom_ac) : top_ac}
.param lowest = {bottom > 0 ? bottom : top}
.param under_length = {turns * (width + spacing) + width}
.param winding = {length / width * stack_ac}
.param underpass = {under_length / under_width * ld_ac_sheet(under_dc, ld_thickness(under))}

* count the underpass's overlap with the turns it crosses
.param gap = {ld_height(lowest) - ld_height(under) - ld_thickness(under)}
.param winding_capacitance = {(turns - 1) * width * under_width * 1e-12 * ld_oxide_permittivity / (gap * 1e-6)}

* scale the oxide and substrate of each end from the kit's model
* The oxide goes with metal area over height, and the substrate resistance with the inverse of metal area.
.param oxide = {ld_kit_oxide * area / ld_kit_area * ld_kit_height / ld_height(lowest)}
.param substrate = {ld_kit_substrate * ld_kit_area / area}

* split the routes between the ends, in the coil's own metals
.param route_inductance = {max(ld_route_henry_per_um * route_length / 2, 1e-18)}
.param route_resistance = {max(route_length / 2 / route_width * stack_ac, 1e-6)}

* route to a
Lroute_a a route_a {route_inductance}
Rroute_a route_a outer_end {route_resistance}

* winding in two halves
Rhalf_a outer_end half_a {winding / 2}
Lhalf_a half_a centre {inductance / 2}
Lhalf_b centre half_b {inductance / 2}
Rhalf_b half_b inner_end {winding / 2 + underpass}

* underpass overlap, with the kit's series resistance
Rwinding outer_end across {ld_kit_winding_series}
Cwinding across inner_end {winding_capacitance}

* oxide and substrate under each end
Coxide_a outer_end oxide_a {oxide}
Rsubstrate_a oxide_a sub {substrate}
Coxide_b inner_end oxide_b {oxide}
Rsubstrate_b oxide_b sub {substrate}

* route to b
Rroute_b inner_end route_b {route_resistance}
Lroute_b route_b b {route_inductance}

.ends ld_coil
