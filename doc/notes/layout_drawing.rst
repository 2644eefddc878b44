Drawing the core
================

These faults were met while the core was drawn with the kit's generators, each seen in ``signoff run signoff/lna_core.toml``.

- The MIM generator silently clamps cap_mim_m3_1 at 30 um a side. Cb and Ccas pass wmax and lmax equal to their size, and both DRC decks accept them.
- The res_generic_po generator refuses a length under 1.65 um and draws 1.65 um. R2 passes lmin equal to its length.
- li drawn only over the tap contacts lacked the 0.08 um enclosure (li.5). The ring's li now extends 0.08 um past its contacts.
- Single 0.28 um via stacks broke via.5a, m2.5 and via2.5, and Magic's directional rules. The stacks are 0.37 um with their metals 0.05 um past the cut.
- The src met3 sat 0.35 um from the 3 um gate bus (m3.3cd). It now sits 0.5 um away.
- The 0.4 by 0.4 um stacks on the resistor ends broke the met3 minimum area (m3.6). They are 0.4 by 0.6 um.
- The generator's 0.23 um met1 strip over each source and drain is narrower than a via1 needs in Magic's rules. A 0.26 um met1 strip is drawn over each.
- A vss bus 0.6 um under the MIM bottom plates broke capm.2b (1.2 um from met3 to a bottom plate). The bus runs over the ring instead.
- 34 wide gate bars over M1 put 34.8 fF between gate and mid. Nine bars with two-cut stacks, and the bottom strap fed through every odd strip, give 29.2 fF and keep the gate path near 0.3 ohm.
- A C1 under 18.5 um moves C2 and R2 onto the tank riser, and DRC and LVS fail. Keep C1 at 18.5 um or larger, or move C2 with it.

The extraction puts about 4.4% more capacitance across each MIM than the kit's model gives, for example 55 fF on a 25 um capacitor of 1.27 pF, which seems to count the met4 over the top plate against the bottom plate. C1 and C2 were sized on the extracted core, so the match includes it. This was not taken further.

The mirror row of signoff/lna_core.toml is 0.95 to 1.10, because every extracted finger takes the kit's corner shift of Vth for a 2 um device. The extracted ratio reads 1.061 at ff_m20C_1v98, where the schematic reads 1.039.
