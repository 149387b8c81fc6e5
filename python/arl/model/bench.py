import os
import sys
from pathlib import Path

from arl.model import decks, runs
from arl.model.fit import FitError, worst_error


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise decks.SetupError(f"{', '.join(missing)} not set; the model bench runs under signoff")
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist, decks.MODEL_OSDI, decks.ROOT / "build/coupler/arl_coupler.spice"):
        if not path.is_file() or path.stat().st_size == 0:
            raise decks.SetupError(f"missing {path}")
    if "subckt arl_core" not in netlist.read_text():
        raise decks.SetupError(f"{netlist} holds no arl_core")
    return runs.Setup(header, netlist, Path(os.environ["SIGNOFF_DIR"]))


def fit_table(cells, switches):
    lines = ["CELL FITS", "code  freq_ghz  gm_ms     g3_ma_v3  rin_ohm  rout_ohm"]
    for code, cell in cells.items():
        lines.append(
            f"{code}   {cell.frequency / 1e9:8.2f}  {cell.gm * 1e3:8.3f}  {cell.g3 * 1e3:8.3f}"
            f"  {cell.rin:7.2f}  {cell.rout:8.2f}"
        )
    lines += ["SWITCH FITS", "code  bank  bit  ron_ohm  coff_ff  roff_kohm  cnode_on_ff  cnode_off_ff"]
    for code, fits in switches.items():
        for fit in fits:
            lines.append(
                f"{code}   {fit.bank:4}  {fit.bit}    {fit.ron:7.2f}  {fit.coff * 1e15:7.2f}  {fit.roff / 1e3:9.2f}"
                f"  {fit.cnode_on * 1e15:11.2f}  {fit.cnode_off * 1e15:12.2f}"
            )
    return lines


def measure(setup):
    codes = list(runs.NOMINAL)
    cells, _ = runs.cell_fits(setup, codes)
    switches = runs.switch_fits(setup, codes)
    for line in fit_table(cells, switches):
        print(line)

    pairs = []
    for code, frequency in runs.NOMINAL.items():
        point = (frequency, frequency, 1)
        _, model = runs.model_gain(setup, code, cells[code], switches[code], point)
        _, transistor = runs.transistor_gain(setup, code, point)
        model_db, transistor_db = runs.db(model[0, 1]), runs.db(transistor[0, 1])
        print(f"centre gain at code {code}: model {model_db:.3f} dB, transistors {transistor_db:.3f} dB")
        pairs.append((model_db, transistor_db))

    *_, p1db = runs.model_compression(setup, "101", cells["101"], switches["101"], runs.NOMINAL["101"])
    return worst_error(pairs), p1db


def main():
    try:
        setup = environment()
        gain_error, p1db = measure(setup)
    except (decks.SetupError, runs.SimulationError, FitError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"gain_error_db = {gain_error:.4f}")
    print(f"p1db_dbm = {p1db:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
