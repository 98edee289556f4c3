# klayout-pex with the kit deck's taps read as ties
import sys

from klayout_pex.__main__ import main
from klayout_pex.klayout.lvs_runner import LVSRunner

# kpex runs the kit's LVS deck with tap extraction on, so each ntap1 and
# ptap1 becomes a two-terminal device and the pmos n-wells form a net of
# their own that reaches vdd only through it. The deck's own switch
# connects each tie to its well, as Magic and signoff do, but kpex has no
# option for it, so it is set here.
LVSRunner.SCRIPT_PARAMETERS["disable_tap_extraction"] = "true"

sys.argv[0] = "kpex"
sys.exit(main())
