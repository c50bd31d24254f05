import shutil
import subprocess
from pathlib import Path

from adpll import fine_bus

ROOT = Path(__file__).resolve().parents[1]

BENCH = """`timescale 1ps/1ps

module tb_fine_decode;
  logic [7:0]  code;
  logic [14:0] therm;
  logic [3:0]  binary;

  fine_decode split (.code(code), .therm(therm), .binary(binary));

  initial begin
    for (int value = 0; value < 256; value++) begin
      code = 8'(value);
      #1;
      $display("%0d %b %b", value, therm, binary);
    end
    $finish;
  end
endmodule
"""


def test_rtl_decode_matches_the_python_bus(tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    bench = tmp_path / "tb_fine_decode.sv"
    bench.write_text(BENCH)
    image = tmp_path / "tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(bench),
                            str(ROOT / "rtl" / "fine_decode.sv")], capture_output=True, text=True)
    assert build.returncode == 0 and "warning" not in build.stderr.lower(), build.stderr
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    rows = [line.split() for line in run.stdout.splitlines() if line[:1].isdigit()]
    assert len(rows) == 256
    for value, therm, binary in rows:
        lines = {f"ft{cell}": int(therm[-1 - cell]) for cell in range(fine_bus.CELLS)}
        lines.update({f"f{bit}": int(binary[-1 - bit]) for bit in range(fine_bus.BINARY_BITS)})
        assert lines == fine_bus.levels(int(value)), value
