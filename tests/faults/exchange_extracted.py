# Deliberate test bug: the extracted netlists of the close and far einvn drive 1 are exchanged in the
# copy's build, each file keeping its own cell name. The stack-order check must refuse both netlists.
from pathlib import Path

folder = Path("build/extracted")
close = folder / "ub_einvn_close_1.spice"
far = folder / "ub_einvn_far_1.spice"
close_text, far_text = close.read_text(), far.read_text()
close.write_text(far_text.replace("ub_einvn_far_1", "ub_einvn_close_1"))
far.write_text(close_text.replace("ub_einvn_close_1", "ub_einvn_far_1"))
