# ------------------------------------------------------------------------------
# bomvar: the reduction package: ngspice output to S-parameters and figures
# ------------------------------------------------------------------------------
"""bomvar_rf: ngspice output of the bomvar benches -> S-parameters and figures.

    read_wrdata          one wrdata file (set wr_singlescale, wr_vecnames)
    network_from_wrdata  sp output -> skrf.Network, z0 (50, 100) by default
    three_port_to_diff   single-ended (rfin, outp, outn) -> (rfin, differential)
    three_port_to_mixed  the same -> (rfin, differential, common)
    check_not_swapped    refuse |S12| > |S21|
    reduce_codes, reduce_noise, reduce_steps, reduce_word   run folder -> figures

Launcher: python3 python/reduce.py codes|noise|steps|stability|kick|spirals|word [--dir DIR] [--table]
"""

from .errors import ReduceError
from .wrdata import WrData, read_wrdata, FREQ_TOL_HZ
from .sparams import (Z0_MACRO, THREE_PORT_ORDER, network_from_wrdata,
                      three_port_to_diff, three_port_to_mixed, check_not_swapped, reorder, s_at,
                      port_count)
from .figures import (F0, K_BOLTZMANN, T0, db20, relative_phase_deg, step_db,
                      nf_db, codes_figures, reduce_codes, reduce_noise,
                      reduce_steps, reduce_word)

__all__ = [
    "ReduceError", "WrData", "read_wrdata", "FREQ_TOL_HZ",
    "Z0_MACRO", "THREE_PORT_ORDER", "network_from_wrdata", "three_port_to_diff", "three_port_to_mixed",
    "check_not_swapped", "reorder", "s_at", "port_count",
    "F0", "K_BOLTZMANN", "T0", "db20", "relative_phase_deg", "step_db", "nf_db",
    "codes_figures", "reduce_codes", "reduce_noise", "reduce_steps", "reduce_word",
]
