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
