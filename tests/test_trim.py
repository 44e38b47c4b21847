"""The production trim (trim/db_trim.py) on synthetic dice, called as the model bench calls it:
one conversion at a time, COUNTS growing by a row after each.

A synthetic die is a bridge whose trim transfer is built from the design's nominal one
(trim/steps_tt.json) with an offset (its mu at the mid code 31/31 at the trim temperature), a gain
error on the trim terms, a random error on every coarse step and every fine step (fixed seeds), and
a fine rheostat shaped as a rheostat is (current 1 / (R0 + k u)), not as the script's parabola. Its
counts come from an ideal first-order delta-sigma modulator in Python (integrator started at a
seeded point of its range, a little seeded noise on each decision). The code found must put the
die's mu within one nominal fine step of the target. Every bad input of the script's docstring
must exit 1 with a message and leave no output file."""
import json
import os
import random
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "trim", "db_trim.py")
sys.path.insert(0, os.path.join(ROOT, "trim"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import db_trim  # noqa: E402
import fit  # noqa: E402
import steps  # noqa: E402

with open(os.path.join(ROOT, "trim", "steps_tt.json")) as _f:
    NOMINAL = db_trim.Nominal(json.load(_f))
FIT = fit.load()
FINE_STEP = (NOMINAL.fine(63) - NOMINAL.fine(0)) / 63


class Die:
    """A synthetic die: mu(code) at the trim temperature."""

    def __init__(self, mu_mid, gain=0.0, coarse_err=0.01, fine_err=0.01, seed=1, noise=0.01):
        rng = random.Random(seed)
        nom = [NOMINAL.coarse(c + 1) - NOMINAL.coarse(c) for c in range(63)]
        acc = [0.0]
        for s in nom:
            acc.append(acc[-1] + s * (1 + gain) * (1 + coarse_err * rng.gauss(0, 1)))
        self.coarse = [a - acc[31] for a in acc]
        # fine: a rheostat, mu ~ -1 / (1 + a k), a set by the nominal ratio of its end steps
        s0 = NOMINAL.fine(1) - NOMINAL.fine(0)
        s63 = NOMINAL.fine(63) - NOMINAL.fine(62)
        a = ((s0 / s63) ** 0.5 - 1) / 62.5
        shape = [-1.0 / (1 + a * k) for k in range(64)]
        scale = (NOMINAL.fine(63) - NOMINAL.fine(0)) / (shape[63] - shape[0]) * (1 + gain)
        fine = [0.0]
        for k in range(63):
            fine.append(fine[-1] + (shape[k + 1] - shape[k]) * scale
                        * (1 + fine_err * rng.gauss(0, 1)))
        self.fine = [x - fine[31] for x in fine]
        self.mu_mid = mu_mid
        self.rng = random.Random(seed + 1000)
        self.noise = noise

    def fine_step(self, code):
        """The die's larger fine step beside code's fine code."""
        f = code % 64
        return max(abs(self.fine[g + 1] - self.fine[g]) for g in (f - 1, f) if 0 <= g < 63)

    def mu(self, code):
        return self.mu_mid + self.coarse[code // 64] + self.fine[code % 64]

    def convert(self, code, cycles):
        """Count of an ideal first-order modulator: v += mu - d, d = [v > 0], seeded start and
        seeded noise at the comparator (in units of one decision's step)."""
        mu, noise = self.mu(code), self.noise
        v = self.rng.uniform(mu - 1, mu)
        ones = 0
        for _ in range(cycles):
            d = 1 if v + noise * self.rng.gauss(0, 1) > 0 else 0
            ones += d
            v += mu - d
        return ones


def call(tmp_path, temp, rows, out=None, extra=()):
    """Write COUNTS and call the script; (returncode, stdout, stderr, out path)."""
    counts = tmp_path / "run.csv"
    counts.write_text("code,count,cycles\n" + "".join(f"{c},{n},{k}\n" for c, n, k in rows))
    out = out or tmp_path / "trim.txt"
    r = subprocess.run([sys.executable, SCRIPT, "--temp", str(temp), "--counts", str(counts),
                        "--out", str(out), *extra], capture_output=True, text=True)
    return r.returncode, r.stdout, r.stderr, out


def read_out(path):
    d = {}
    for line in path.read_text().splitlines():
        k, v = line.split(" = ")
        d[k] = float(v)
    return d


def trim(tmp_path, die, temp):
    """Run the whole procedure on a die: (result dict, rows), or (None, stderr) when refused."""
    rows = []
    for _ in range(12):
        rc, _o, err, out = call(tmp_path, temp, rows)
        if rc != 0:
            assert not out.exists()
            return None, err
        d = read_out(out)
        if d["done"] == 1:
            return d, rows
        code, cycles = int(d["code"]), int(d["cycles"])
        assert d["step"] == len(rows) + 1
        rows.append((code, die.convert(code, cycles), cycles))
    raise AssertionError("the procedure did not end within 12 conversions")


def check_found(tmp_path, die, temp, carry=None, saturated=False):
    """The whole procedure on die finds a code within one fine step of the target (and, with
    saturated, rests on at least one saturated 128-cycle count of the coarse search)."""
    d, rows = trim(tmp_path, die, temp)
    assert d is not None, rows
    mu_t = fit.inverse(FIT, temp)
    code = int(d["code"])
    # the die's own best code: its mu nearest the target over all 4096 codes
    best = min(range(4096), key=lambda c: abs(die.mu(c) - mu_t))
    assert abs(die.mu(code) - mu_t) <= FINE_STEP, (code, best, die.mu(code) - mu_t)
    assert abs(die.mu(code) - die.mu(best)) <= die.fine_step(code) + 1e-12
    assert len(rows) in (7, 8)
    assert [r[2] for r in rows[:6]] == [128] * 6 and all(r[2] == 4096 for r in rows[6:])
    if carry is not None:
        assert d["carry"] == carry
    if saturated:
        assert any(n in (0, 128) for _c, n, k in rows if k == 128), rows
    return d


# dice across the range at 25 C: (mu at 31/31 at 25 C, gain error, seed); 0.653 is tt's die, 0.142
# ss_cold's and 0.823 ff_hot's mid-code density (doc/bridge.md, Results of the binary rheostats)
DICE_25 = [(0.653181, 0.0, 1), (0.142, -0.010, 2), (0.823, 0.015, 3), (0.35, 0.005, 4),
           (0.50, -0.015, 5), (0.72, 0.010, 6), (0.95, 0.0, 7), (0.10, 0.0, 8)]


@pytest.mark.parametrize("mu_mid,gain,seed", DICE_25)
def test_dice_at_25(tmp_path, mu_mid, gain, seed):
    check_found(tmp_path, Die(mu_mid, gain=gain, seed=seed), 25.0)


def test_tt_die_finds_tt_code(tmp_path):
    """The nominal die (no step errors) trims to the code of tt's committed curve, 26/41."""
    d = check_found(tmp_path, Die(NOMINAL_MID := 0.653181, coarse_err=0, fine_err=0, seed=11),
                    25.0)
    assert abs(int(d["code"]) - (26 * 64 + 41)) <= 1, d


def die_for_code(coarse, fine, temp, **kw):
    """A die whose code coarse/fine reads the target at temp."""
    die = Die(0.0, **kw)
    die.mu_mid = fit.inverse(FIT, temp) - die.coarse[coarse] - die.fine[fine]
    return die


# the range's ends, at temperatures where the first conversion (32/31) does not saturate
@pytest.mark.parametrize("coarse,fine,temp,seed", [(1, 20, 125.0, 21), (0, 45, 110.0, 22),
                                                   (62, 40, -40.0, 23), (63, 10, -30.0, 24)])
def test_dice_at_the_range_ends(tmp_path, coarse, fine, temp, seed):
    check_found(tmp_path, die_for_code(coarse, fine, temp, seed=seed), temp)


# the same ends at 25 C: the die's mu at the first conversion's code 32/31 is above 1 (or below 0)
# and its 128-cycle count saturates. These three cases (the same dice) were listed misses while the
# script refused every saturated count; they were not swapped for others: the coarse search now
# reads a saturated 128-cycle count as a direction (trim/db_trim.py, steps 1-6), and they must pass.
# 8/46 is the trim code of the kit's ff transistors with nominal resistors.
@pytest.mark.parametrize("coarse,fine,seed", [(2, 31, 31), (8, 46, 32), (62, 31, 33)])
def test_dice_at_the_range_ends_at_25(tmp_path, coarse, fine, seed):
    check_found(tmp_path, die_for_code(coarse, fine, 25.0, seed=seed), 25.0, saturated=True)


# carries: dice whose target lies about a quarter of a coarse step below c/31, where the 128-cycle
# count can put the successive approximation one coarse code low, beyond the fine range, so that the
# fine code carries (+1). Found by scanning dice of 1 % step errors (seeds 100 to 114, coarse 15, 20,
# 26, 40, 50, every fine code at 25 C: 71 carries in 4800 dice, all +1); the test asserts the carry.
@pytest.mark.parametrize("coarse,fine,seed", [(15, 20, 101), (50, 21, 101), (26, 23, 101)])
def test_carry(tmp_path, coarse, fine, seed):
    d = check_found(tmp_path, die_for_code(coarse, fine, 25.0, seed=seed), 25.0)
    assert d["carry"] == 1, d


# the same scan's dice that end more than one fine step from the target (25 of 4800, 1.002 to 1.042
# steps): the rounding to the nearest fine code (half a step) and the fine conversion's quantization
# (one count of 4096, 0.54 of a step) add to more than one step; listed misses
@pytest.mark.xfail(strict=True, reason="half a fine step of rounding plus one count of the 4096-cycle "
                   "fine conversion (0.54 fine step) can exceed one fine step: 1.02 and 1.04 steps "
                   "(~0.09 C at 25 C)")
@pytest.mark.parametrize("coarse,fine,seed", [(50, 23, 107), (20, 16, 112)])
def test_beyond_one_fine_step(tmp_path, coarse, fine, seed):
    check_found(tmp_path, die_for_code(coarse, fine, 25.0, seed=seed), 25.0)


def test_carry_down_on_given_counts(tmp_path):
    """A carry down (-1), which the ideal modulator's quantization does not reach at these steps:
    the successive approximation of a die, then a fine count that reads 0.95 nominal coarse steps
    above the target; the script asks for the check at the coarse code below, and ends on a check
    count that reads the target."""
    rows = valid_rows(upto=6)
    rc, _o, err, out = call(tmp_path, 25.0, rows)
    assert rc == 0, err
    c = int(read_out(out)["code"]) // 64
    mu_t = fit.inverse(FIT, 25.0)
    step = NOMINAL.coarse(c) - NOMINAL.coarse(c - 1)
    rows.append((64 * c + 31, round(4096 * (mu_t + 0.95 * step)), 4096))
    rc, _o, err, out = call(tmp_path, 25.0, rows)
    assert rc == 0, err
    d = read_out(out)
    assert d["done"] == 0 and d["code"] // 64 == c - 1 and d["cycles"] == 4096, d
    rows.append((int(d["code"]), round(4096 * mu_t), 4096))
    rc, _o, err, out = call(tmp_path, 25.0, rows)
    assert rc == 0, err
    d = read_out(out)
    assert d["done"] == 1 and d["carry"] == -1 and d["coarse"] == c - 1, d


# ---- bad input: each exits 1 with a clear message and writes nothing

_VALID = []


def valid_rows(upto=None):
    """The rows of a whole procedure at 25 C on tt's die (run once, then copied)."""
    import pathlib
    import tempfile
    if not _VALID:
        with tempfile.TemporaryDirectory() as t:
            d, rows = trim(pathlib.Path(t), Die(0.653181, seed=51), 25.0)
        assert d is not None
        _VALID.extend(rows)
    return list(_VALID[:upto] if upto else _VALID)


def refused(tmp_path, temp, rows, words, stale=False):
    out = tmp_path / "trim.txt"
    if stale:
        out.write_text("done = 1\ncode = 1705\n")
    rc, stdout, err, out = call(tmp_path, temp, rows, out=out)
    assert rc == 1, stdout
    assert err.startswith("db_trim: error:"), err
    for w in words:
        assert w in err, err
    assert not out.exists()
    assert not (tmp_path / "trim.txt.tmp").exists()
    return err


def test_saturated_count_at_the_fine_conversion(tmp_path):
    """The fine code rests on the fine conversion's count value: a count at 0 or 4096 is refused."""
    rows = valid_rows(upto=6)
    c7 = valid_rows()[6][0]
    refused(tmp_path, 25.0, rows + [(c7, 4096, 4096)], ["saturated", "4096 of 4096"])
    refused(tmp_path, 25.0, rows + [(c7, 0, 4096)], ["saturated", "0 of 4096"], stale=True)


def test_saturated_count_at_the_check(tmp_path):
    """The check's count value is compared with the target: a count at 0 or 4096 is refused."""
    rows = valid_rows()
    if len(rows) == 7:
        pytest.fail("tt's die needed no check conversion; pick another seed")
    code = rows[7][0]
    refused(tmp_path, 25.0, rows[:7] + [(code, 4096, 4096)], ["saturated", "line 9"])
    refused(tmp_path, 25.0, rows[:7] + [(code, 0, 4096)], ["saturated", "line 9"], stale=True)


@pytest.mark.parametrize("count,next_coarse", [(128, 16), (0, 48)])
def test_saturated_coarse_count_is_a_direction(tmp_path, count, next_coarse):
    """In the coarse search 128 of 128 reads above the target (bit 5 cleared, 16/31 next) and 0
    of 128 below (bit 5 kept, 48/31 next)."""
    rc, _o, err, out = call(tmp_path, 25.0, [(2079, count, 128)])
    assert rc == 0, err
    d = read_out(out)
    assert (d["done"], d["code"], d["cycles"]) == (0, 64 * next_coarse + 31, 128), d


@pytest.mark.parametrize("count,mu_t", [(128, 0.99), (0, 0.002)])
def test_saturated_coarse_count_near_the_threshold(tmp_path, count, mu_t):
    """A fit whose target at 25 C puts the coarse threshold within 2 counts of 128 (or of 0):
    a saturated 128-cycle count there gives no sure direction and is refused."""
    f = dict(FIT)
    f["c0"] = 25.0 - f["c1"] * mu_t - f["c2"] * mu_t * mu_t
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(f))
    out = tmp_path / "trim.txt"
    rc, stdout, err, out = call(tmp_path, 25.0, [(2079, count, 128)], out=out,
                                extra=("--fit", str(path)))
    assert rc == 1, stdout
    assert "no sure direction" in err, err
    assert not out.exists()


def test_count_above_cycles(tmp_path):
    refused(tmp_path, 25.0, [(2079, 129, 128)], ["above its 128 cycles"])


def test_code_out_of_range(tmp_path):
    refused(tmp_path, 25.0, [(4096, 60, 128)], ["outside 0 to 4095"])
    refused(tmp_path, 25.0, [(-1, 60, 128)], ["garbled"])


def test_cycles_not_the_procedures(tmp_path):
    refused(tmp_path, 25.0, [(2079, 60, 512)], ["512 cycles"])


@pytest.mark.parametrize("line", ["2079,60", "2079,60,128,1", "2079,6x,128", "2079,60.5,128",
                                  "2079;60;128", "two thousand,60,128", ",,"])
def test_garbled_rows(tmp_path, line):
    counts = tmp_path / "run.csv"
    counts.write_text(f"code,count,cycles\n{line}\n")
    out = tmp_path / "trim.txt"
    r = subprocess.run([sys.executable, SCRIPT, "--temp", "25", "--counts", str(counts), "--out",
                        str(out)], capture_output=True, text=True)
    assert r.returncode == 1 and "garbled" in r.stderr, r.stderr
    assert not out.exists()


@pytest.mark.parametrize("text,words", [("", ["no header"]), ("2079,60,128\n", ["header"]),
                                        ("code,cycles,count\n", ["header"])])
def test_header(tmp_path, text, words):
    counts = tmp_path / "run.csv"
    counts.write_text(text)
    out = tmp_path / "trim.txt"
    r = subprocess.run([sys.executable, SCRIPT, "--temp", "25", "--counts", str(counts), "--out",
                        str(out)], capture_output=True, text=True)
    assert r.returncode == 1 and all(w in r.stderr for w in words), r.stderr
    assert not out.exists()


def test_counts_file_missing(tmp_path):
    out = tmp_path / "trim.txt"
    r = subprocess.run([sys.executable, SCRIPT, "--temp", "25", "--counts",
                        str(tmp_path / "none.csv"), "--out", str(out)], capture_output=True,
                       text=True)
    assert r.returncode == 1 and "COUNTS" in r.stderr
    assert not out.exists()


def test_duplicate_row(tmp_path):
    rows = valid_rows()
    refused(tmp_path, 25.0, rows[:3] + [rows[2]] + rows[3:], ["repeats line"])
    refused(tmp_path, 25.0, rows + [rows[-1]], ["repeats line"], stale=True)


def test_missing_row(tmp_path):
    rows = valid_rows()
    refused(tmp_path, 25.0, rows[:2] + rows[3:], ["must be code", "missing, extra or reordered"])
    refused(tmp_path, 25.0, rows[1:], ["must be code"])


def test_row_not_the_procedures_code(tmp_path):
    rows = valid_rows()
    code, count, cycles = rows[0]
    refused(tmp_path, 25.0, [(code + 1, count, cycles)], ["conversion 1", "must be code 2079"])
    refused(tmp_path, 25.0, rows[:6] + [(rows[6][0] + 64, rows[6][1], 4096)], ["conversion 7"])


def test_row_after_the_check(tmp_path):
    rows = valid_rows()
    refused(tmp_path, 25.0, rows + [(0, 100, 4096)], ["after the check"])


@pytest.mark.parametrize("temp", ["-40.1", "125.5", "200", "abc", "nan", "inf", ""])
def test_temp_outside(tmp_path, temp):
    refused(tmp_path, temp, [], ["TEMP"])


@pytest.mark.parametrize("coarse,fine,temp", [(-2, 31, 125.0), (65, 31, -40.0)])
def test_target_beyond_the_range_needs_clamping(tmp_path, coarse, fine, temp):
    """A die whose target lies two coarse steps beyond either end: the carry would leave 0..63."""
    die = Die(0.0, seed=61)
    step = die.coarse[1] - die.coarse[0] if coarse < 0 else die.coarse[63] - die.coarse[62]
    end = 0 if coarse < 0 else 63
    die.mu_mid = fit.inverse(FIT, temp) - die.coarse[end] - (coarse - end) * step
    d, err = trim(tmp_path, die, temp)
    assert d is None
    assert "clamping" in err and "outside 0..63" in err, err


def test_check_conversion_off(tmp_path):
    rows = valid_rows()
    if len(rows) == 7:
        pytest.fail("tt's die needed no check conversion; pick another seed")
    code, count, cycles = rows[-1]
    refused(tmp_path, 25.0, rows[:-1] + [(code, count + 40, cycles)], ["check conversion",
                                                                       "bound"])
    refused(tmp_path, 25.0, rows[:-1] + [(code, count - 40, cycles)], ["check conversion"])


def test_the_procedures_first_conversion(tmp_path):
    rc, stdout, _e, out = call(tmp_path, 25.0, [])
    assert rc == 0
    d = read_out(out)
    assert (d["done"], d["code"], d["cycles"], d["step"]) == (0, 64 * 32 + 31, 128, 1)
    assert d["target_mu"] == pytest.approx(FIT["mu_25"], abs=1e-6)
    assert list(read_out(out))[:4] == ["done", "code", "cycles", "step"]


# ---- the nominal steps' generator (trim/steps.py) on a synthetic bridge_codes log

def codes_log(skip=None, garble=None):
    lines = []
    for k, code in enumerate([64 * c + 31 for c in steps.COARSE] + [1984, 2047]):
        mu = 0.05 + 0.0194 * (code // 64) + 0.00045 * (code % 64 - 31)
        line = f"condition 0 code {code} mu {mu:.6g}"
        if k == garble:
            line = line.replace(" mu ", " mu x")
        if k != skip:
            lines.append(line)
    return "\n".join(["noise", *lines, "condition 1 code 2015 mu 0.6"]) + "\n"


def test_steps_generator_reads_a_log(tmp_path):
    coarse, cm, fm = steps.parse(codes_log())
    assert coarse[0] == 0 and coarse[-1] == 63 and len(fm) == 3
    log = tmp_path / "run.log"
    log.write_text(codes_log())
    out = tmp_path / "steps.json"
    r = subprocess.run([sys.executable, os.path.join(ROOT, "trim", "steps.py"), "--log", str(log),
                        "--out", str(out)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    db_trim.Nominal(json.loads(out.read_text()))


@pytest.mark.parametrize("kw", [{"skip": 3}, {"garble": 5}])
def test_steps_generator_refuses_a_bad_log(tmp_path, kw):
    log = tmp_path / "run.log"
    log.write_text(codes_log(**kw))
    out = tmp_path / "steps.json"
    r = subprocess.run([sys.executable, os.path.join(ROOT, "trim", "steps.py"), "--log", str(log),
                        "--out", str(out)], capture_output=True, text=True)
    assert r.returncode == 1 and "steps: error" in r.stderr
    assert not out.exists()
