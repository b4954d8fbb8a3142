#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_bench.py  block runs, real-number model and transistor comparison
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import adc_sine_post
import block_runs
import capture
import linearity
import spectrum
import waves

MODEL      = "build/model/athwart_model_tb"
SINE_DECK  = "benches/adc_sine.sp"
STDCELLS   = block_runs.STDCELLS

BOLTZMANN  = 1.380649e-23

# 64 words at 38.75 MHz as adc_sine; 4096 at 2039 cycles for the long record
TONE_FIN   = 38.75e6
TONE_BIN   = 31
LONG_FIN   = 39.82421875e6
LONG_BIN   = 2039
LONG_WORDS = 4096
SETTLING   = adc_sine_post.SETTLING_WORDS


# ----------------------------------------------------------------------------
# Environment from signoff
# ----------------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ValueError(f"not set: {', '.join(missing)}")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(os.environ[name]):
            raise ValueError(f"{name} names no file: {os.environ[name]}")
    return {
        "root": os.getcwd(),
        "folder": os.path.abspath(os.environ["SIGNOFF_DIR"]),
        "header": os.path.abspath(os.environ["SIGNOFF_HEADER"]),
        "netlist": os.path.abspath(os.environ["SIGNOFF_NETLIST"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "seed": int(os.environ.get("SIGNOFF_SEED") or 1),
        "pdk": os.environ.get("PDK_ROOT", "/opt/pdk"),
    }


# ----------------------------------------------------------------------------
# Transistor run, the deck of adc_sine
# ----------------------------------------------------------------------------

def inline_benches(text, root):
    """The deck with its includes from benches/ written out and $ROOT set.

    ngspice does not expand $ROOT, which the harness uses for the
    co-simulated sequencer, so those files are copied in with it replaced.
    """
    lines = []
    for line in text.splitlines():
        match = re.match(r"^\.include\s+(benches/\S+)\s*$", line, re.IGNORECASE)
        if match:
            with open(os.path.join(root, match.group(1))) as handle:
                lines.append(inline_benches(handle.read(), root))
        else:
            lines.append(line.replace("$ROOT", root))
    return "\n".join(lines) + "\n"


def transistor_words(env):
    """Words of adc_sine's deck, run here with this corner's header and cells."""
    with open(os.path.join(env["root"], SINE_DECK)) as handle:
        title, body = handle.read().split("\n", 1)
    folder = os.path.join(env["folder"], "adc_sine")
    os.makedirs(folder, exist_ok=True)

    osdi = os.path.join(env["pdk"], block_runs.OSDI_DIR)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\n")
        handle.writelines(f"osdi {os.path.join(osdi, model)}\n" for model in block_runs.OSDI)
        handle.write(f"setcs sourcepath = ( $sourcepath '{env['root']}' )\n")
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(f"{title}\n")
        for path in (env["header"], env["netlist"], os.path.join(env["pdk"], STDCELLS)):
            handle.write(f".include {path}\n")
        handle.write(inline_benches(body, env["root"]))

    with open(os.path.join(folder, "run.log"), "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    with open(os.path.join(folder, "run.log")) as log:
        text = log.read()
    errors = block_runs.error_lines(text)
    errors += [line for line in text.splitlines()
               if re.search(r"cannot open|failed to load", line, re.IGNORECASE)]
    if status != 0 or errors:
        raise ValueError(f"adc_sine failed in {folder}: "
                         f"{errors[0] if errors else f'exit status {status}'}")
    return capture.capture_words(waves.read_wrdata(os.path.join(folder, "words.dat")))


# ----------------------------------------------------------------------------
# Capacitances and kT/C
# ----------------------------------------------------------------------------

def cap_cmim(width, length):
    """cap_cmim value: 1.5 fF/um2 of area and 40 aF/um of edge."""
    return 1.5e-3 * width * length + 4.0e-11 * 2 * (width + length)


def capacitance(netlist_text, subckt, node):
    """Sum of the cap_cmim instances of a subcircuit on one node."""
    match = re.search(rf"^\.subckt\s+{subckt}\b(.*?)^\.ends", netlist_text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise ValueError(f"subcircuit {subckt} is not in the netlist")
    total = 0.0
    for line in match.group(1).splitlines():
        fields = line.split()
        if len(fields) < 4 or "cap_cmim" not in fields or node not in fields[1:3]:
            continue
        values = dict(field.split("=", 1) for field in fields if "=" in field)
        total += cap_cmim(float(values["w"]), float(values["l"])) * float(values.get("m", 1))
    if total == 0.0:
        raise ValueError(f"no cap_cmim on {node} in {subckt}")
    return total


def ktc_noise(temp_c, hold, master, dac):
    """Differential rms kT/C of the hold (slave and master opening) and of the share.

    The master's sample, on hold and master node together, is frozen when
    it opens; the slave's own is on the hold alone. Sharing adds kT/C on
    hold and CDAC together.
    """
    kt = BOLTZMANN * (temp_c + 273.15)
    hold_rms = math.sqrt(2 * kt * (1 / hold + 1 / (hold + master)))
    share_rms = math.sqrt(2 * kt / (hold + dac))
    return hold_rms, share_rms


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

def parameters(env):
    """Model parameters from the block runs at this corner, SI units."""
    figures = {}
    for name in ("sampler_track", "cdac_weights", "comparator_model", "comparator_noise"):
        values, _ = block_runs.run_block(name, env["folder"], env["header"], env["netlist"])
        figures.update(values)

    with open(env["netlist"]) as handle:
        netlist = handle.read()
    hold = capacitance(netlist, "slave_pair", "hold_a_p")
    dac = capacitance(netlist, "cdac", "top_p")
    master = hold * need(figures, "tau_master") / need(figures, "tau_cross_a")
    ktc_hold, ktc_share = ktc_noise(env["temp"], hold, master, dac)

    params = {name: need(figures, name) for name in
              ("tau_master", "tau_cross_a", "tau_cross_b", "tau_slave_a",
               "tau_slave_b", "aperture", "gain_a", "gain_b", "offset_a", "offset_b")}
    params.update(ktc_hold=ktc_hold, ktc_share=ktc_share)
    for channel in "ab":
        params[f"threshold_{channel}"] = need(figures, f"cmp_threshold_{channel}_v")
        for bit in range(8):
            params[f"weight_{channel}_{bit}"] = need(figures, f"dac_weight_{channel}_{bit}")
    params["cmp_noise"] = need(figures, "cmp_noise_v")
    params["cmp_delay"] = need(figures, "cmp_delay_s")
    params["cmp_regen"] = need(figures, "cmp_regen_s")
    params["seed"] = env["seed"]
    return params, {"hold": hold, "dac": dac, "master": master}


def need(figures, name):
    if name not in figures:
        raise ValueError(f"the block run printed no {name}")
    return figures[name]


def input_noise(params):
    """Input-referred rms noise of kT/C and comparator, worse channel."""
    worst = 0.0
    for channel in "ab":
        gain = params[f"gain_{channel}"]
        total = (params["ktc_hold"] ** 2 + (params["ktc_share"] / gain) ** 2
                 + (params["cmp_noise"] / gain) ** 2)
        worst = max(worst, math.sqrt(total))
    return worst


def skew_sndr_db(params, fin):
    """Interleaving SNDR from the channels' timing mismatch, eq. (1) of Zhu et al.

    In master-slave sampling the only skew left is the difference of the
    channels' ladder delays, tau_cross + tau_slave.
    """
    delays = [params[f"tau_cross_{c}"] + params[f"tau_slave_{c}"] for c in "ab"]
    sigma = float(np.std(delays))
    if sigma == 0.0:
        return math.inf
    return 20 * math.log10(1 / (2 * math.pi * fin * sigma)) - 10 * math.log10(1 - 1 / 2)


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

def run_model(params, words, fin, path, root):
    binary = os.path.join(root, MODEL)
    if not os.access(binary, os.X_OK):
        raise ValueError(f"{MODEL} is not built (make model)")
    args = [binary, f"+words={words}", f"+fin={fin:.12g}", f"+words_file={path}"]
    args += [f"+{name}={float(value):.9g}" for name, value in params.items()]
    start = time.perf_counter()
    status = subprocess.run(args, capture_output=True, text=True)
    seconds = time.perf_counter() - start
    if status.returncode != 0:
        raise ValueError(f"the model stopped: {status.stdout[-400:]}{status.stderr[-400:]}")
    return read_words(path, words), seconds


def read_words(path, count):
    words = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if len(fields) != 3:
                raise ValueError(f"{path}:{number}: unreadable word {line.strip()!r}")
            words.append((float(fields[0]), int(fields[1]), int(fields[2])))
    if len(words) < count:
        raise ValueError(f"{path}: {len(words)} words, {count} expected")
    return words


def sndr(codes, chans, signal_bin):
    return spectrum.sndr_db(spectrum.remove_channel_offsets(codes, chans), signal_bin)


def compare_words(model_codes, model_chans, circuit_codes, circuit_chans):
    """Largest code difference, word by word, in LSB."""
    if list(model_chans) != list(circuit_chans):
        raise ValueError("model and transistor records start on different channels")
    return int(np.max(np.abs(np.asarray(model_codes) - np.asarray(circuit_codes))))


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv):
    if len(argv) != 2 or argv[1] not in ("full", "blocks"):
        raise ValueError("usage: model_bench.py full|blocks")
    env = environment()
    os.makedirs(env["folder"], exist_ok=True)

    params, caps = parameters(env)
    print("# parameters from the block runs at this corner; cmp_noise is an "
          "estimate from .noise")
    for name, value in params.items():
        print(f"# {name} = {value:.6g}")
    print(f"hold_cap_ff = {caps['hold'] * 1e15:.2f}")
    print(f"master_cap_ff = {caps['master'] * 1e15:.2f}")
    print(f"gain_a = {params['gain_a']:.5f}")
    print(f"gain_b = {params['gain_b']:.5f}")
    print(f"aperture_ps = {params['aperture'] * 1e12:.2f}")
    print(f"ktc_input_uv = {params['ktc_hold'] * 1e6:.1f}")
    print(f"cmp_noise_uv = {params['cmp_noise'] * 1e6:.1f}")
    print(f"noise_uv = {input_noise(params) * 1e6:.1f}")
    print(f"skew_sndr_db = {skew_sndr_db(params, TONE_FIN):.2f}")

    # model, 64 words of the converter's tone
    tone_path = os.path.join(env["folder"], "model_words.txt")
    words, _ = run_model(params, SETTLING + adc_sine_post.RECORD_WORDS, TONE_FIN,
                         tone_path, env["root"])
    model_codes, model_chans = adc_sine_post.record_words(words)
    model_sndr = sndr(model_codes, model_chans, TONE_BIN)
    print(f"model_sndr64_db = {model_sndr:.3f}")

    # model, 4096 words
    long_path = os.path.join(env["folder"], "model_words4096.txt")
    words, seconds = run_model(params, SETTLING + LONG_WORDS, LONG_FIN, long_path, env["root"])
    long_words = words[SETTLING:SETTLING + LONG_WORDS]
    codes = np.array([code for _, _, code in long_words])
    chans = np.array([chan for _, chan, _ in long_words])
    print(f"sndr4096_db = {sndr(codes, chans, LONG_BIN):.3f}")
    print(f"model4096_seconds = {seconds:.2f}")
    _, dnl, inl = linearity.dnl_inl(codes)
    print(f"dnl_max_lsb = {np.max(np.abs(dnl)):.3f}")
    print(f"inl_max_lsb = {np.max(np.abs(inl)):.3f}")
    with open(os.path.join(env["folder"], "model_codes4096.txt"), "w") as handle:
        handle.writelines(f"{chan} {code}\n" for chan, code in zip(chans, codes))

    if argv[1] == "blocks":
        return

    # transistors, the same tone, instants and references
    circuit_codes, circuit_chans = adc_sine_post.record_words(transistor_words(env))
    circuit_sndr = sndr(circuit_codes, circuit_chans, TONE_BIN)
    print(f"transistor_sndr64_db = {circuit_sndr:.3f}")
    print(f"sndr_gap_db = {abs(model_sndr - circuit_sndr):.3f}")
    print(f"word_diff_max_lsb = {compare_words(model_codes, model_chans, circuit_codes, circuit_chans)}")
    with open(os.path.join(env["folder"], "codes.txt"), "w") as handle:
        handle.writelines(f"{chan} {model} {circuit}\n" for chan, model, circuit
                          in zip(model_chans, model_codes, circuit_codes))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (OSError, ValueError, KeyError, block_runs.BlockRunError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
