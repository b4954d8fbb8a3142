# ----------------------------------------------------------------------------
# test_sampler_post.py  tests of the sampler bench post-processing
# ----------------------------------------------------------------------------

import importlib.util
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

spec = importlib.util.spec_from_file_location(
    "sampler_post", os.path.join(ROOT, "scripts", "sampler_post.py"))
sampler_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sampler_post)


def test_record_interleaves_channel_a_first():
    time = np.linspace(0.0, 1e-6, 2001)
    top = {"time": time,
           "v(top_a_p)": np.full_like(time, 0.40), "v(top_a_n)": np.full_like(time, 0.10),
           "v(top_b_p)": np.full_like(time, 0.10), "v(top_b_n)": np.full_like(time, 0.30)}
    x = sampler_post.record(top)
    assert x.size == 64
    assert np.allclose(x[0::2], 0.30) and np.allclose(x[1::2], -0.20)


def test_post_fails_without_data(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "sampler_post.py")],
                            capture_output=True, text=True, cwd=ROOT,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode != 0
    assert "thd_db" not in result.stdout


def test_flat_name_of_extracted_node():
    assert sampler_post.flat_name("v(xdut.xslaves.gate_a_p)") == "v(xdut.xslaves_gate_a_p)"
    assert sampler_post.flat_name("v(xdut.mp)") == "v(xdut.mp)"
    assert sampler_post.flat_name("v(inp)") == "v(inp)"


def test_resolve_takes_whichever_name_is_written():
    found = [("xdut.xmaster.xm1", "v(xdut.xmaster.a)", "v(clks)", 0.0)]
    extracted = {"v(xdut.xmaster_a)": [1.0], "v(clks)": [0.0]}
    schematic = {"v(xdut.xmaster.a)": [1.0], "v(clks)": [0.0]}
    assert sampler_post.resolve(found, extracted)[0][1] == "v(xdut.xmaster_a)"
    assert sampler_post.resolve(found, schematic)[0][1] == "v(xdut.xmaster.a)"
    # a node in neither form stays as written, so max_stress reports it missing
    assert sampler_post.resolve(found, {"v(clks)": [0.0]})[0][1] == "v(xdut.xmaster.a)"
