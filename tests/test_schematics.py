import glob
import os
import subprocess
import sys
import tempfile

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")


def test_committed_schematics_match_their_sources():
    sources = sorted(glob.glob(os.path.join(ROOT, "design", "*.cir")))
    assert sources, "no block sources"
    with tempfile.TemporaryDirectory() as out:
        for source in sources:
            subprocess.run([sys.executable, os.path.join(ROOT, "tools", "spice2sch.py"), source, out],
                           check=True, cwd=ROOT)
        for source in sources:
            block = os.path.basename(source)[:-4]
            for suffix in (".sch", ".sym"):
                with open(os.path.join(out, block + suffix)) as fresh, \
                        open(os.path.join(ROOT, "xschem", block + suffix)) as committed:
                    assert fresh.read() == committed.read(), f"xschem/{block}{suffix} is stale"


def test_unknown_device_fails(tmp_path):
    source = tmp_path / "bad.cir"
    source.write_text(".subckt bad a b\nR1 a b nokit_res w=1u l=1u\n.ends\n")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "spice2sch.py"), str(source),
                             str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "no kit symbol" in result.stderr
