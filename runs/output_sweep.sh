#!/usr/bin/env bash
# Output match sweep
# Runs outside CI with make output_sweep. The divider and the tank resistor become parameters in a scratch copy
# of the tree, because the drawn core holds C1 and C2 at fixed sizes.
set -euo pipefail
cd "$(dirname "$0")/.."
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

# copy the tree and lift C1, C2, R2 and Rpar into the upper level
echo "output_sweep: scratch copy in $scratch"
cp -r cells benches lovage signoff runs "$scratch"
mkdir -p "$scratch/build"
ln -s "$PWD/build/venv" "$scratch/build/venv"
sed -i '/^xc1 \|^xc2 \|^xr2 /d' "$scratch/cells/lna_core.spice"
# rp stands for the whole Rpar branch, so the bypass block's return switch drives nothing here
sed -i 's/^xrpar tank rpar_return .*/Rpar tank vddl {rp}\
xc1 tank out sky130_fd_pr__cap_mim_m3_1 w={c1} l={c1}\
xc2 c2_mid vss sky130_fd_pr__cap_mim_m3_1 w={c2} l={c2}\
xr2 out c2_mid sky130_fd_pr__res_generic_po w=2.2 l=1/' "$scratch/cells/lna.spice"
sed -i '1a .param rp=700 c1=19 c2=13.3' "$scratch/cells/lna.spice"
if ! grep -q '{rp}' "$scratch/cells/lna.spice" || grep -q '^xc1 ' "$scratch/cells/lna_core.spice"; then
    echo "output_sweep: the cells no longer hold the lines this script lifts"
    exit 1
fi

# simulate the core's schematic, since the divider is no longer the drawn one
sed -i '/^# the drawn core is simulated/,/^parasitics = "c"$/d' "$scratch/signoff/lovage_lna.toml"
cd "$scratch"

# print a bench's figures; a missed row is expected here, but a run that prints nothing stops the sweep
sim() {
    { signoff sim "$@" --samples 0 || true; } | grep "^$2 "
}

# each point: C1 and C2 side in um, Rpar in ohm (1e9 for none)
for point in "25 19 1e9" "19.5 23.5 1e9" "19.2 17 1000" "19 13.3 700" "18.4 3 500"; do
    set -- $point
    at="--at c1=$1 --at c2=$2 --at rp=$3"
    for corner in ff_m20C_1v98 ss_085C_1v62; do
        sim signoff/lovage_lna.toml sparam --corner $corner $at
        sim signoff/lovage_lna.toml stability --corner $corner $at
        sim signoff/lovage_lna.toml noise --corner $corner $at
    done
    for corner in ss_085C_1v62 ff_m20C_1v62; do
        sim runs/two_tone.toml two_tone --corner $corner $at --at tone_volts=20m,35.57m
    done
done
