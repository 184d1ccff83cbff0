#!/usr/bin/env bash
# ==============================================================================
# run_cmp.sh  Runs one comparator block bench at one corner
# ==============================================================================
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
pdk=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined
cells=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

if [ $# -lt 2 ]; then
    echo "usage: $0 BENCH CORNER [SEED]" >&2
    echo "  BENCH   dc turnoff gatefall offset offset_mm held held_mm tm settle" >&2
    echo "  CORNER  tt ss_cold ff_hot ff_hot_1v0 ss_trim ff_trim" >&2
    echo "          ss_cold_1v2 ff_hot_0v6 ss_cold_rlow ff_hot_rhigh" >&2
    echo "  SEED    mismatch seed, default 1; settle takes 0 for nominal devices" >&2
    exit 2
fi
bench=$1
corner=$2
seed=${3:-1}
deck=$here/cmp_$bench.sp
[ -f "$deck" ] || { echo "no deck $deck" >&2; exit 2; }
for leaf in hv_cmp hv_nsw; do
    [ -f "$root/build/xschem/$leaf.spice" ] || { echo "netlist build/xschem/$leaf.spice missing" >&2; exit 2; }
done

# Corner table
#              process  temp  vdd   passives
case $corner in
    tt)           set -- tt   27   0.9   nom  ;;
    ss_cold)      set -- ss    0   0.6   high ;;
    ff_hot)       set -- ff   70   1.2   low  ;;
    ff_hot_1v0)   set -- ff   70   1.0   low  ;;
    ss_trim)      set -- ss   27   0.9   high ;;
    ff_trim)      set -- ff   27   0.9   low  ;;
    ss_cold_1v2)  set -- ss    0   1.2   high ;;
    ff_hot_0v6)   set -- ff   70   0.6   low  ;;
    ss_cold_rlow) set -- ss    0   0.6   low  ;;
    ff_hot_rhigh) set -- ff   70   1.2   high ;;
    *) echo "unknown corner $corner" >&2; exit 2 ;;
esac
process=$1 temp=$2 vdd=$3 passives=$4

# Mismatch decks take the kit's mismatch section
run=${RUN_DIR:-$root/build/blocks}/cmp_${bench}_${corner}
case $bench in
    offset_mm|held_mm) section=${process}_mm ;;
    settle)
        if [ "$seed" -gt 0 ]; then
            section=${process}_mm
            run=${run}_s$seed
        else
            section=$process
        fi
        ;;
    *)         section=$process ;;
esac

mkdir -p "$run"
cd "$run"
echo "set num_threads=1" > .spiceinit
{
    echo ".lib $pdk/sky130.lib.spice $section"
    if [ "$passives" != nom ]; then
        echo ".include $pdk/continuous/parameters_res_$passives.spice"
        echo ".include $pdk/continuous/parameters_cap_$passives.spice"
    fi
    echo ".include $cells"
    echo ".temp $temp"
    echo ".param vdd=$vdd"
    echo ".option seed=$seed"
} > cmp_corner.inc

echo "cmp_$bench at $corner ($section, $temp C, $vdd V, passives $passives, seed $seed), schematic"
ngspice -b "$deck" > ngspice.log 2>&1 || { tail -20 ngspice.log; exit 1; }
if grep -Eq '^"?result' ngspice.log; then
    grep -E '^"?result' ngspice.log | tr -d '"' | sed 's/^result */  /'
else
    echo "no results printed, see $run/ngspice.log" >&2
    exit 1
fi
