#!/bin/sh
# Stand-in for bados in the Makefile's rebuild tests
# It logs each command and touches the files that the command writes. Its lut and
# pelgrom write nothing, as bados lut and bados pelgrom do when all is up to date.
echo "$*" >> "$BADOS_LOG"
command=$1
block=$2
shift
out=""
sch_dir=""
netlist_dir=""
while [ $# -gt 0 ]; do
    case $1 in
        --out) out=$2; shift ;;
        --sch-dir) sch_dir=$2; shift ;;
        --netlist-dir) netlist_dir=$2; shift ;;
    esac
    shift
done
case $command in
    lut|pelgrom) ;;
    size|layout|pex) mkdir -p "$(dirname "$out")" && touch "$out" ;;
    schematic)
        mkdir -p "$sch_dir" "$netlist_dir"
        touch "$sch_dir/$block.sch" "$sch_dir/$block.sym" "$netlist_dir/$block.spice" ;;
    *) echo "setup_bados_stub: unknown command $command" >&2; exit 2 ;;
esac

# calamp's sizer and schematic also write its subcells
if [ "$command $block" = "size calamp" ]; then
    for cell in ota tswitch holdbuffer levelshift; do
        touch "$(dirname "$out")/$cell.toml"
    done
fi
if [ "$command $block" = "schematic calamp" ]; then
    for cell in ota tswitch holdbuffer levelshift; do
        touch "$sch_dir/$cell.sch" "$sch_dir/$cell.sym"
    done
fi
