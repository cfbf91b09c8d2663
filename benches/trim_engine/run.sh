#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/../.."

# With a routed netlist as argument, both benches run on its gates in place of the RTL.
netlist=${1:-}
out=${SIGNOFF_DIR:-build/trim_engine}
bench=benches/trim_engine
engine=(rtl/ridvane_trim.sv)

if [ -n "$netlist" ]; then
  [ -s "$netlist" ] || { echo "trim_engine: no routed netlist at $netlist" >&2; exit 1; }
  out=$out/gates
  mkdir -p "$out"

  # CELL MODELS FOR ICARUS
  # Icarus refuses the specify blocks of the kit's cells, so a copy drops them and ties each delayed_* net,
  # which only the timing checks drive, to its pin.
  cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
  sed -e '/^[[:space:]]*specify/,/^[[:space:]]*endspecify/d' -e 's/delayed_//g' "$cells/sg13g2_stdcell.v" \
    > "$out/sg13g2_stdcell_untimed.v"
  engine=("$netlist" "$out/sg13g2_stdcell_untimed.v" "$cells/sg13g2_udp.v")
fi
mkdir -p "$out"

# one Icarus run; its log must hold exactly one line of the figure
simulate() {
  local name=$1 top=$2 figure=$3
  shift 3
  rm -f "$out/$name.vvp" "$out/$name.log"
  iverilog -g2012 -o "$out/$name.vvp" -s "$top" "$@"
  vvp -n "$out/$name.vvp" > "$out/$name.log" 2>&1 || {
    echo "trim_engine: $top stopped with an error, see $out/$name.log" >&2
    exit 1
  }
  local lines
  lines=$(grep -cE "^$figure = [0-9]+$" "$out/$name.log" || true)
  if [ "$lines" != 1 ]; then
    echo "trim_engine: $top printed $lines lines of $figure, see $out/$name.log" >&2
    exit 1
  fi
  grep -v '\$finish called' "$out/$name.log"
}

# the bench file comes first, so its timescale reaches the engine
simulate engine trim_engine_tb failures $bench/trim_engine_tb.sv model/ridvane_model.sv "${engine[@]}"
simulate reset trim_engine_reset_tb reset_unknowns $bench/trim_engine_reset_tb.sv "${engine[@]}"
