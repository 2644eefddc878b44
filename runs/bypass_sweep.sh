#!/usr/bin/env bash
# Bypass path sweep
# Runs outside CI with make bypass_sweep. The switch widths and the drain coil become parameters in a scratch copy
# of the tree, and lna_bypass is read as a plain include there, so that signoff sees its parameters.
set -euo pipefail
cd "$(dirname "$0")/.."
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

# print a bench's figures; a missed row is expected here, but a run that prints nothing stops the sweep
sim() {
    { signoff sim "$@" --samples 0 || true; } | grep "^$2 "
}

# high-gain NF on the tree before the bypass path, with its own Lg and Ld
echo "bypass_sweep: the tree before the path in $scratch/before"
mkdir -p "$scratch/before/build"
git archive 1b82867 | tar -x -C "$scratch/before"
ln -s "$PWD/build/venv" "$scratch/before/build/venv"
ln -s "$PWD/build/layout" "$scratch/before/build/layout"
(cd "$scratch/before" && for corner in ss_085C_1v62 tt_027C_1v80; do sim signoff/lovage_lna.toml noise --corner $corner; done)

# copy the tree and lift the series, shunt and Rpar switch widths and Ld into parameters
echo "bypass_sweep: scratch copy in $scratch/sweep"
mkdir -p "$scratch/sweep/build"
cp -r cells benches lovage signoff "$scratch/sweep"
ln -s "$PWD/build/venv" "$scratch/sweep/build/venv"
ln -s "$PWD/build/layout" "$scratch/sweep/build/layout"
cd "$scratch/sweep"
sed -i 's/^\(xseries_\(gate\|tank\) .*\) w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74/\1 w={ws} l=0.15 nf=4 ad={ws * 0.145} as={ws * 0.2175} pd={4 * (ws \/ 4 + 0.29)} ps={6 * (ws \/ 4 + 0.29)}/' cells/lna_bypass.spice
sed -i 's/^\(xrpar_switch .*\) w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74/\1 w={wr} l=0.15 nf=4 ad={wr * 0.145} as={wr * 0.2175} pd={4 * (wr \/ 4 + 0.29)} ps={6 * (wr \/ 4 + 0.29)}/' cells/lna_bypass.spice
sed -i 's/^Ld tank ld_mid 5.6n$/Ld tank ld_mid {ld}/; s/^Rld ld_mid vddl 10.7$/Rld ld_mid vddl {2 * 3.14159 * 2.44e9 * ld \/ 8}/' cells/lna.spice
sed -i '1a .param ws=32 wr=20 ld=5.6n' cells/lna.spice
sed -i 's/^cells = \["lna_core", "lna_bias", "lna_bypass"\]$/cells = ["lna_core", "lna_bias"]/' signoff/lovage_lna.toml
if [ "$(grep -c '{ws}\|{wr}' cells/lna_bypass.spice)" != 3 ] || ! grep -q '{ld}' cells/lna.spice; then
    echo "bypass_sweep: the cells no longer hold the lines this script lifts"
    exit 1
fi

# series switch width, with the Rpar switch and Ld as drawn
for corner in ss_085C_1v62 tt_027C_1v80 ff_m20C_1v98; do
    sim signoff/lovage_lna.toml bypass_sparam --corner $corner --at ws=16,24,32,40,60
    sim signoff/lovage_lna.toml noise --corner $corner --at ws=16,24,32,40,60
done

# Rpar switch width, 400 um standing in for no switch at all
for corner in ss_085C_1v62 tt_027C_1v80; do
    sim signoff/lovage_lna.toml bypass_sparam --corner $corner --at wr=5,10,20,40,400
    sim signoff/lovage_lna.toml sparam --corner $corner --at wr=5,10,20,40,400
done

# Ld and Lg together, on both modes
for corner in ss_085C_1v62 tt_027C_1v80 ff_m20C_1v98; do
    for bench in bypass_sparam noise sparam; do
        sim signoff/lovage_lna.toml $bench --corner $corner --at ld=5.6n,6n --at lg=7.5n,8.2n,8.7n
    done
done
