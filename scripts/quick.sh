set -e
./target/release/artworksynth --out build cells/ncl_*.spice
./target/release/artworksynth site --out build/lef
cp build/lef/*.lef lef/
CELLS="$(cd cells && ls *.spice | sed 's/.spice//' | tr '\n' ' ')" magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc scripts/gds.tcl >/dev/null 2>&1
