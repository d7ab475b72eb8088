# Flow platform for the library

import argparse
import os
import re
import shutil
import sys
from pathlib import Path

from .kit import KitError, kit_root
from .template import ROW_HEIGHT, SITE_NAME, SITE_WIDTH, TAP_WIDTH

PLATFORM = "amplegate"
TAP = "TAP"
FILL = "FILL"
TIE = "TIEHL"
BUFFER = "BUF_8"
TAP_DISTANCE = 20.0
CORNERS = {"slow": "slow_1p08V_125C", "typ": "typ_1p20V_25C"}

# Routing tracks: layer, direction, pitch, offset
TRACKS = [
    ("Metal1", "horizontal", 0.42, 0.0),
    ("Metal2", "vertical", 0.48, 0.24),
    ("Metal3", "horizontal", 0.42, 0.0),
    ("Metal4", "vertical", 0.48, 0.24),
    ("Metal5", "horizontal", 0.42, 0.0),
    ("TopMetal1", "vertical", 3.28, 1.64),
    ("TopMetal2", "horizontal", 4.00, 2.00),
]

# Power straps on TopMetal1
STRAP_WIDTH = 1.64
STRAP_PITCH = 19.68


class PlatformError(RuntimeError):
    pass


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "scripts").is_dir():
        raise PlatformError(f"FLOW_HOME ({home!r}) holds no OpenROAD-flow-scripts")
    return Path(home)


def tech_lef():
    path = kit_root() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
    if not path.is_file():
        raise PlatformError(f"the kit has no technology LEF at {path}")
    return path


def _body(path):
    """A LEF file's SITE and MACRO text, without its header and END LIBRARY."""
    text = Path(path).read_text()
    start = re.search(r"^(SITE|MACRO) ", text, re.MULTILINE)
    end = text.rfind("END LIBRARY")
    if not start or end < 0:
        raise PlatformError(f"{path} holds no SITE or MACRO, or lacks END LIBRARY")
    return text[start.start():end].rstrip() + "\n"


def merged_lef(views):
    lef = Path(views) / "lef"
    site = lef / "site.lef"
    cells = sorted(path for path in lef.glob("*.lef") if path.name != "site.lef")
    if not site.is_file() or not cells:
        raise PlatformError(f"{lef} lacks site.lef or cell LEFs")
    parts = ["# amplegate cells and site: written by amplegate.platform from views/lef\n",
             "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n", _body(site)]
    parts += ["\n" + _body(path) for path in cells]
    parts.append("\nEND LIBRARY\n")
    return "".join(parts), [path.stem for path in cells]


def make_tracks():
    lines = ["# Routing tracks: written by amplegate.platform"]
    for layer, direction, pitch, offset in TRACKS:
        # make_tracks needs both grids; the other one follows the site
        if direction == "horizontal":
            x_pitch, x_offset, y_pitch, y_offset = SITE_WIDTH, SITE_WIDTH / 2, pitch, offset
        else:
            x_pitch, x_offset, y_pitch, y_offset = pitch, offset, 0.42, 0.0
        lines.append(f"make_tracks {layer} -x_offset {x_offset:.3f} -x_pitch {x_pitch:.3f} "
                     f"-y_offset {y_offset:.3f} -y_pitch {y_pitch:.3f}")
    return "\n".join(lines) + "\n"


def tapcell():
    return f"""# TAP cells: written by amplegate.platform
# Every row gets a TAP at both ends and evenly spaced TAPs between, so that no
# point of a row lies more than {TAP_DISTANCE:.1f} um from a TAP centre in its own row.
# The flow's tapcell command staggers odd rows, which leaves the row ends too far.
set tap_distance {TAP_DISTANCE}
set block [ord::get_db_block]
set master [[ord::get_db] findMaster {TAP}]
if {{$master == "NULL"}} {{
  utl::error FLW 9000 "no {TAP} master in the library"
}}
set units [$block getDefUnits]
set tap_width [$master getWidth]
set site_width [expr {{round({SITE_WIDTH} * $units)}}]
set reach [expr {{round(2 * $tap_distance * $units) - $tap_width - $site_width}}]
set count 0
foreach row [$block getRows] {{
  set box [$row getBBox]
  set left [$box xMin]
  set right [expr {{[$box xMax] - $tap_width}}]
  set gaps [expr {{max(1, int(ceil(double($right - $left) / $reach)))}}]

  # Place the TAPs of one row on its site grid
  set places {{}}
  for {{set index 0}} {{$index <= $gaps}} {{incr index}} {{
    set x [expr {{$left + ($right - $left) * $index / $gaps}}]
    set x [expr {{$left + (($x - $left) / $site_width) * $site_width}}]
    if {{$index == $gaps}} {{
      set x $right
    }}
    if {{[lsearch $places $x] < 0}} {{
      lappend places $x
    }}
  }}
  foreach x $places {{
    set inst [odb::dbInst_create $block $master "TAP_[incr count]"]
    $inst setOrient [$row getOrient]
    $inst setLocation $x [$box yMin]
    $inst setPlacementStatus FIRM
  }}
}}
puts "tapcell: placed $count {TAP} cells in [llength [$block getRows]] rows"
"""


def pdn():
    return f"""# Power grid: written by amplegate.platform
add_global_connection -net {{VDD}} -pin_pattern {{^VDD$}} -power
add_global_connection -net {{VSS}} -pin_pattern {{^VSS$}} -ground

# Lift dont_touch while the supplies connect, because global_connect skips
# such instances and would leave their rails on no net
set kept {{}}
foreach inst [[ord::get_db_block] getInsts] {{
  if {{[$inst isDoNotTouch]}} {{
    lappend kept $inst
    $inst setDoNotTouch 0
  }}
}}
global_connect
foreach inst $kept {{
  $inst setDoNotTouch 1
}}
set_voltage_domain -name {{CORE}} -power {{VDD}} -ground {{VSS}}

# Metal1 row rails, strapped on TopMetal1
define_pdn_grid -name {{grid}} -voltage_domains {{CORE}} -pins {{TopMetal1}}
add_pdn_stripe -grid {{grid}} -layer {{Metal1}} -width {{0.48}} -followpins
add_pdn_stripe -grid {{grid}} -layer {{TopMetal1}} -width {{{STRAP_WIDTH:.2f}}} -pitch {{{STRAP_PITCH:.2f}}} \\
  -offset {{{STRAP_PITCH / 4:.2f}}} -extend_to_core_ring
add_pdn_connect -grid {{grid}} -layers {{Metal1 TopMetal1}}
"""


def set_rc(flow):
    kit_rc = flow / "platforms" / "ihp-sg13g2" / "setRC.tcl"
    if not kit_rc.is_file():
        raise PlatformError(f"the flow has no {kit_rc}")
    return f"# Wire RC: written by amplegate.platform\n# The kit's metal stack is the same, so its correlated values serve.\nsource {kit_rc}\n"


def config(flow):
    kit_platform = flow / "platforms" / "ihp-sg13g2"
    return f"""# amplegate platform: written by amplegate.platform
export PROCESS = ihp-sg13g2

# Technology and cells
export TECH_LEF = $(PLATFORM_DIR)/lef/sg13g2_tech.lef
export SC_LEF = $(PLATFORM_DIR)/lef/amplegate.lef
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/amplegate_{CORNERS["slow"]}.lib
export TYP_LIB_FILES = $(PLATFORM_DIR)/lib/amplegate_{CORNERS["typ"]}.lib
export LIB_FILES ?= $(SLOW_LIB_FILES)
export GDS_FILES ?= $(wildcard $(PLATFORM_DIR)/gds/*.gds)
export DONT_USE_CELLS += {TAP} {FILL}
export FILL_CELLS ?= {FILL}
export TAP_CELL_NAME = {TAP}

# Synthesis
export TIEHI_CELL_AND_PORT = {TIE} HI
export TIELO_CELL_AND_PORT = {TIE} LO
export MIN_BUF_CELL_AND_PORTS = {BUFFER} A X
export ABC_DRIVER_CELL = {BUFFER}
export ABC_LOAD_IN_FF = 20.0
ifeq ($(origin ABC_CLOCK_PERIOD_IN_PS), undefined)
  ifneq ($(wildcard $(SDC_FILE)),)
    export ABC_CLOCK_PERIOD_IN_PS ?= $(shell sed -nE "s/^set clk_period (.+)|.* -period (.+) .*/\\1\\2/p" $(SDC_FILE) | head -1 | awk '{{print $$1*1000}}')
  endif
endif
export MATCH_CELL_FOOTPRINT = 1

# Floorplan
export PLACE_SITE = {SITE_NAME}
export IO_PLACER_V ?= Metal2
export IO_PLACER_H ?= Metal3
export CORE_MARGIN ?= 4.8
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl
export MAKE_TRACKS ?= $(PLATFORM_DIR)/make_tracks.tcl

# Placement and routing
export PLACE_DENSITY ?= 0.60
export MIN_ROUTING_LAYER ?= Metal2
export MAX_ROUTING_LAYER ?= Metal5
export FASTROUTE_TCL ?= {kit_platform}/fastroute.tcl
export RCX_RULES ?= {kit_platform}/rcx_patterns.rules
export KLAYOUT_TECH_FILE ?= {kit_platform}/sg13g2.lyt

# Supplies
export PWR_NETS_VOLTAGES ?= VDD 1.08
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= Metal1
"""


def write(out, views, gds=None):
    flow = flow_home()
    folder = Path(out) / PLATFORM
    if folder.exists():
        shutil.rmtree(folder)
    for sub in ("lef", "lib", "gds"):
        (folder / sub).mkdir(parents=True)

    # Views and the kit's technology LEF
    shutil.copy(tech_lef(), folder / "lef" / "sg13g2_tech.lef")
    text, cells = merged_lef(views)
    (folder / "lef" / "amplegate.lef").write_text(text)
    for corner in CORNERS.values():
        lib = Path(views) / "lib" / f"amplegate_{corner}.lib"
        if not lib.is_file():
            raise PlatformError(f"no Liberty at {lib}")
        shutil.copy(lib, folder / "lib" / lib.name)
    if gds:
        for cell in cells:
            layout = Path(gds) / f"{cell}.gds"
            if layout.is_file():
                shutil.copy(layout, folder / "gds" / layout.name)

    # Flow scripts
    (folder / "config.mk").write_text(config(flow))
    (folder / "make_tracks.tcl").write_text(make_tracks())
    (folder / "tapcell.tcl").write_text(tapcell())
    (folder / "pdn.tcl").write_text(pdn())
    (folder / "setRC.tcl").write_text(set_rc(flow))
    print(f"platform: {folder} with {len(cells)} cells, site {SITE_NAME} "
          f"{SITE_WIDTH:.2f} x {ROW_HEIGHT:.2f} um, TAP {TAP_WIDTH:.2f} um")
    return folder


def main(argv=None):
    parser = argparse.ArgumentParser(prog="amplegate.platform", description="Write the flow platform")
    parser.add_argument("--out", default="build/platform")
    parser.add_argument("--views", default="views")
    parser.add_argument("--gds", help="folder of cell layouts to merge (optional)")
    arguments = parser.parse_args(argv)
    try:
        write(arguments.out, arguments.views, arguments.gds)
    except (PlatformError, KitError) as error:
        print(f"platform: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
