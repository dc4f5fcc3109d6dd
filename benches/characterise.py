#!/usr/bin/env python3
# ==============================================================================
# characterise.py          Block simulations that fill LoopParameters
# ==============================================================================

import copy
import dataclasses
import math
import os
import pathlib
import queue
import re
import resource
import subprocess
import sys
import threading

import numpy as np
from scipy.interpolate import PchipInterpolator

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from calring.measure import MeasureError, edges, read_wrdata   # noqa: E402
from calring.model import LoopParameters, ParameterError      # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

F_REF           = 25e6
CODES           = 64
BASIS           = (0, 1, 2, 4, 8, 16, 32)     # code 0 and one code a bit
TARGET          = 800e6                       # Hz, where the converters are read
FINE            = 0.35                        # V, osc bench's fine settings
RING_POINTS     = 11
RING_SPREAD     = 0.10                        # allowed period spread in a window
RING_ATTEMPTS   = 3
RING_COUNTED    = 8                           # cycles averaged
RING_SKIPPED    = 6                           # cycles left for vring to settle
RING_GUESS      = (0.80, 1.25)                # ring frequency over its guess, lowest and highest
STEPS_PER_CYCLE = 50
VRING_SWEEP     = (0.50, 1.60, 0.10)          # V, held vring
REPLICA_SWEEP   = (0.45, 0.85, 0.10)          # V, held pump inputs
PUMP_INPUT      = (2e-6, 100e-6, 2e-6)        # A, bench current into the pump inputs
RING_TABLE      = (0.50, 1.60, 0.10)          # V, held vring of the converter sweeps
PUMP_COMPLY     = 15e-6                       # A, integral pump input for the vint limits
COMPLIANCE      = 0.5                         # pump current left at a vint limit
VINT_MARGIN     = 0.05                        # V from either rail in the sweeps
VINT_STEP       = 0.01
VPROP_SPAN      = 0.45                        # V either side of vrefp
AC_RING         = (0.8, 1.0, 1.2, 1.4)        # V, held vring for the .ac runs
LOAD_CLK        = 40e-15                      # divider's first cell, postdiv and gate
DIVIDER_N       = 16
DIVIDER_PHASES  = (0.3, 0.7)                  # restart edge within a ring period
DIVIDER_RATIOED = 0.3                         # phase whose run also checks the ratio
PFD_PERIOD      = 5e-9                        # wide is read 4 ns after the reference edge
PFD_ALIGNED     = 3                           # cycles with coincident edges
PFD_OFFSETS     = np.arange(0.40e-9, 1.60e-9 + 1e-15, 0.05e-9)
EDGE            = 100e-12
JOBS            = 2                           # ngspice processes side by side
MAX_JOBS        = 500                         # jobs of one schedule
DIVIDER         = ROOT / "cells" / "divider.spice"


class CharacteriseError(Exception):
    pass


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

TROUBLE = re.compile(r"^.*(error|timestep too small|singular matrix|aborted|"
                     r"could not find a valid modelname).*$", re.I | re.M)


class Job:
    """One ngspice batch run of a written deck."""

    def __init__(self, folder, name, text, outputs):
        self.folder = pathlib.Path(folder)
        self.name = name
        self.deck = self.folder / f"{name}.sp"
        self.log = self.folder / f"{name}.log"
        self.outputs = [self.folder / output for output in outputs]
        self.deck.write_text(text)
        for path in [self.log, *self.outputs]:
            if path.exists():
                path.unlink()
        self.process = None
        self.cpu = 0.0

    def start(self):
        try:
            self.process = subprocess.Popen(["ngspice", "-b", "-o", self.log.name, self.deck.name],
                                            cwd=self.folder, stdout=subprocess.DEVNULL,
                                            stderr=subprocess.PIPE, text=True)
        except OSError as error:
            raise CharacteriseError(f"cannot start ngspice on {self.deck.name}: {error}") from None

    def finish(self):
        # Reaped by wait4, so that each run's own CPU time is known
        stderr = self.process.stderr.read()
        self.process.stderr.close()
        _, status, usage = os.wait4(self.process.pid, 0)
        self.process.returncode = os.waitstatus_to_exitcode(status)
        self.cpu = usage.ru_utime + usage.ru_stime
        text = self.log.read_text(errors="replace") if self.log.exists() else ""
        trouble = TROUBLE.search(text)
        if self.process.returncode != 0 or trouble:
            detail = trouble.group(0).strip() if trouble else stderr.strip()[-300:]
            raise CharacteriseError(f"ngspice failed on {self.deck.name}: "
                                    f"{detail or 'exit ' + str(self.process.returncode)}")
        for path in self.outputs:
            if not path.is_file() or path.stat().st_size == 0:
                raise CharacteriseError(f"{self.deck.name} wrote no {path.name}")
        return text

    def stop(self):
        if self.process is not None and self.process.returncode is None:
            self.process.kill()


# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------
# A step's decks are written only once the steps it needs have their results,
# so a deck can take a code or a level found by an earlier run.

@dataclasses.dataclass
class Step:
    """A named part of a characterisation: ngspice jobs, then Python.

    jobs(results) gives the step's Job list once every step in needs has
    its result, and then(results, logs) makes the step's own result from
    their logs by job name. A step without jobs runs its then at once. A
    spare step holds at most one slot while any other step is still to
    start. A failed optional step leaves a StepFailure as its result, and so
    does every step that needs it.
    """
    name:     str
    needs:    tuple = ()
    jobs:     object = None
    then:     object = None
    spare:    bool = False
    optional: bool = False


@dataclasses.dataclass
class StepFailure:
    error: Exception


def watch(job, events):
    try:
        events.put((job, job.finish(), None))
    except Exception as error:          # noqa: BLE001 - handed to the scheduler
        events.put((job, None, error))


def run_steps(steps, slots=JOBS, spent=None):
    """Results of the steps by name, at most slots ngspice jobs at a time.

    Ready jobs start in the order of their steps in the list. A failed step
    that is not optional stops every running job and raises its error.
    spent, when given, takes the ngspice CPU time of each step's jobs.
    """
    names = [step.name for step in steps]
    if len(set(names)) != len(names):
        raise CharacteriseError("two steps share a name")
    unknown = sorted({need for step in steps for need in step.needs} - set(names))
    if unknown:
        raise CharacteriseError(f"steps need unknown steps: {', '.join(unknown)}")
    if slots < 1:
        raise CharacteriseError(f"{slots} slots for ngspice jobs")
    rank = {name: index for index, name in enumerate(names)}
    spent = {} if spent is None else spent
    results, waiting, ready, running, logs = {}, list(steps), [], {}, {}
    events = queue.Queue()
    workers = []

    def fail(step, error):
        if not step.optional:
            raise error
        results[step.name] = StepFailure(error)
        for item in [item for item in ready if item[0] is step]:
            ready.remove(item)
        for job, owner in running.items():
            if owner is step:
                job.stop()

    def close(step):
        try:
            results[step.name] = step.then(results, logs.pop(step.name, {})) if step.then \
                else logs.pop(step.name, {})
        except Exception as error:      # noqa: BLE001 - kept by an optional step
            fail(step, error)

    def others_to_start():
        return any(not step.spare and step.jobs for step in waiting) or \
            any(not step.spare for step, _ in ready)

    try:
        for _ in range(MAX_JOBS):
            # Steps whose needs are met
            moved = True
            while moved:
                moved = False
                for step in list(waiting):
                    if not all(need in results for need in step.needs):
                        continue
                    waiting.remove(step)
                    moved = True
                    failed = [results[need] for need in step.needs
                              if isinstance(results[need], StepFailure)]
                    if failed:
                        if not step.optional:
                            raise failed[0].error
                        results[step.name] = failed[0]
                        continue
                    try:
                        jobs = list(step.jobs(results)) if step.jobs else []
                    except Exception as error:      # noqa: BLE001 - kept by an optional step
                        fail(step, error)
                        continue
                    if jobs:
                        logs[step.name] = {}
                        ready += [(step, job) for job in jobs]
                    else:
                        close(step)

            # Free slots, in step order
            ready.sort(key=lambda item: rank[item[0].name])
            for item in list(ready):
                if len(running) >= slots:
                    break
                step, job = item
                spares = sum(owner.spare for owner in running.values())
                if step.spare and spares >= 1 and others_to_start():
                    continue
                ready.remove(item)
                job.start()
                running[job] = step
                worker = threading.Thread(target=watch, args=(job, events), daemon=True)
                worker.start()
                workers.append(worker)

            if not running:
                if waiting or ready:
                    raise CharacteriseError("steps left that can never start: " +
                                            ", ".join(step.name for step in waiting))
                return results

            job, log, error = events.get()
            step = running.pop(job)
            spent[step.name] = spent.get(step.name, 0.0) + job.cpu
            if step.name in results:
                continue
            if error is not None:
                fail(step, error)
                continue
            logs[step.name][job.name] = log
            if not any(owner is step for owner in running.values()) and \
                    not any(owner is step for owner, _ in ready):
                close(step)
        raise CharacteriseError(f"more than {MAX_JOBS} jobs")
    finally:
        for job in running:
            job.stop()
        for _ in range(len(running)):
            events.get()
        for worker in workers:
            worker.join()


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def printed(log, name):
    """The value of a 'name = number' line of an ngspice log; fails when absent."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)
    if not found:
        raise MeasureError(f"no value of {name} in the log")
    value = float(found[-1])
    if not math.isfinite(value) or abs(value) >= 1e29:
        raise MeasureError(f"{name} was not measured ({found[-1]})")
    return value


def logic_level(name, level, vdd):
    return f"V{name}  {name}_s 0 {level * vdd:g}\nR{name}  {name}_s {name} 1k\n"


def code_sources(vdd, prefix="d", code=0):
    return "".join(logic_level(f"{prefix}{bit}", (code >> bit) & 1, vdd) for bit in range(6))


def alter_code(code, vdd, prefix="d"):
    return "\n".join(f"alter V{prefix}{bit} dc={vdd if (code >> bit) & 1 else 0:g}"
                     for bit in range(6))


def header_lines(header, netlist, extra=()):
    lines = [f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in extra]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Bias deck: references and bias currents with their loop loads
# ------------------------------------------------------------------------------
# The later DC decks take these levels and currents from bench sources. With
# the bias cell inside, every point of a DC sweep fell back to gmin stepping
# and the decks took minutes.

def bias_deck(header, netlist, vdd):
    return f"""\
characterise: bias currents and loop references under their loads
{header_lines(header, netlist)}

Vdd     vdd  0  {vdd:g}
{logic_level("en", 1, vdd)}{code_sources(vdd)}
Xbias   en ib_ico ib_vp ib_vi vrefp vrefi vdd 0              bias
Vsico   ib_ico sico 0
Vsvp    ib_vp  svp  0
Vsvi    ib_vi  svi  0
Xico    en d0 d1 d2 d3 d4 d5 sico irp iri vring clk vdd 0     ico
Vring   vring 0 1.1
Virp    irp 0 0.65
Viri    iri 0 0.65
Xvp     en vrefp vrefp svp outp vdd 0                         v2i_p
Xvi     en vrefi vrefi svi outi vdd 0                         v2i_i
Vop     outp 0 1.1
Voi     outi 0 1.1

.control
set num_threads=1
op
let ico = -i(vsico)
let ivp = i(vsvp)
let ivi = i(vsvi)
echo "vrefp = $&v(vrefp)"
echo "vrefi = $&v(vrefi)"
echo "ib_ico = $&ico"
echo "ib_vp = $&ivp"
echo "ib_vi = $&ivi"
.endc

.end
"""


def bias_sources(bias, ring):
    if ring:
        return f"""\
* Bias cell's output at this corner, from the bias deck
Iico    ib_ico 0 dc {bias['ib_ico']:.6e}
"""
    return f"""\
* Bias cell's outputs at this corner, from the bias deck
Vrefp   vrefp  0 {bias['vrefp']:.6f}
Vrefi   vrefi  0 {bias['vrefi']:.6f}
Ivp     vdd ib_vp dc {bias['ib_vp']:.6e}
Ivi     vdd ib_vi dc {bias['ib_vi']:.6e}
"""


# ------------------------------------------------------------------------------
# DAC deck: centre current and replica currents against their drain voltage
# ------------------------------------------------------------------------------

def dac_deck(header, netlist, vdd, bias):
    lo, hi, step = VRING_SWEEP
    rlo, rhi, rstep = REPLICA_SWEEP
    basis = "\n".join(f"""\
{alter_code(code, vdd)}
dc Vring {lo:g} {hi:g} {step:g}
wrdata dac_{code:02d}.txt i(vring)
dc Virp {rlo:g} {rhi:g} {rstep:g}
wrdata replica_{code:02d}.txt i(virp) i(viri)
""" for code in BASIS)
    return f"""\
characterise: centre DAC and pump replica currents at held drain voltages
{header_lines(header, netlist)}

Vdd     vdd  0  {vdd:g}
{logic_level("en", 1, vdd)}{code_sources(vdd)}
{bias_sources(bias, True)}
Xico    en d0 d1 d2 d3 d4 d5 ib_ico irp iri vring clk vdd 0   ico
Cclk    clk 0 {LOAD_CLK:g}

* vring and both replica outputs held. The ring's own DC current at the held
* vring comes from the ring deck and is taken off.
Vring   vring 0 1.1
Virp    irp 0 0.65
Viri    iri irp 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
{basis}
echo "dac done"
.endc

.end
"""


# ------------------------------------------------------------------------------
# Pump deck: output current against input current and vint
# ------------------------------------------------------------------------------
# The pumps, the converters and the bias each sweep quickly alone, but DC
# sweeps of any two together fell back to gmin stepping at every point, so
# each has its own deck.

PUMP_LOADS = """\
* Estimated wire loads, as in the core
Cw_vprop  vprop 0  6f
Cw_vint   vint  0  6f
Cw_irp    irp   0  6f
Cw_iri    iri   0  6f
"""


def switch_levels(vdd, up, down):
    return (logic_level("up", up, vdd) + logic_level("upb", 1 - up, vdd)
            + logic_level("dn", down, vdd) + logic_level("dnb", 1 - down, vdd))


def switch_state(vdd, up, down):
    return "\n".join(f"alter V{name} dc={level * vdd:g}" for name, level in
                     (("up", up), ("upb", 1 - up), ("dn", down), ("dnb", 1 - down)))


# The compliance sweeps run in a deck of their own beside the current sweeps.
# Both decks give the joined deck's files exactly.

def pump_deck(header, netlist, vdd, bias, part):
    ilo, ihi, istep = PUMP_INPUT
    sweeps = []
    for label, up, down in (("up", 1, 0), ("dn", 0, 1)):
        if part == "pump":
            runs = f"""\
dc Iirp {ilo:g} {ihi:g} {istep:g}
wrdata pump_p_{label}.txt i(vxp) v(irp)
dc Iiri {ilo / 2:g} {ihi / 2:g} {istep / 2:g}
wrdata pump_i_{label}.txt i(vxi) v(iri)
"""
        else:
            runs = f"""\
dc Vxi $vlo $vhi {VINT_STEP:g}
wrdata comply_{label}.txt i(vxi)
"""
        sweeps.append(f"{switch_state(vdd, up, down)}\n{runs}")
    title = ("pump currents against their input current" if part == "pump"
             else "integral pump current against vint")
    return f"""\
characterise: {title}
{header_lines(header, netlist)}

Vdd     vdd  0  {vdd:g}
{logic_level("en", 1, vdd)}
{bias_sources(bias, False)}
* Pumps fed by the bench in place of the replicas, vprop and vint held as
* offsets from their references
Iirp    vdd irp dc 20u
Iiri    vdd iri dc 10u
Xpp     en up upb dn dnb irp vprop vrefp vdd 0               pump_p
Xpi     en up upb dn dnb iri preset vrefi vint vdd 0         pump_i
{switch_levels(vdd, 0, 0)}{logic_level("preset", 0, vdd)}
Vxp     vprop vrefp  dc 0
Vxi     vint  vrefi  dc 0
{PUMP_LOADS}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vlo = {VINT_MARGIN:g} - v(vrefi)
let vhi = {vdd - VINT_MARGIN:g} - v(vrefi)
set vlo = "$&vlo"
set vhi = "$&vhi"
alter Iiri dc={PUMP_COMPLY:g}
{"".join(sweeps)}
echo "pump done"
.endc

.end
"""


# ------------------------------------------------------------------------------
# Converter deck: large-signal tables, gain and output pole
# ------------------------------------------------------------------------------

# The v2i_i sweep alone is the longest DC deck, so it runs beside the v2i_p
# sweep and the .ac runs. Both decks give the joined deck's files exactly.

def converter_deck(header, netlist, vdd, bias, path):
    ac_runs = "".join(f"""
alter Vop dc={ring:g}
alter Voi dc={ring:g}
alter @vxp[acmag]=1
alter @vxi[acmag]=0
ac dec 20 1k 10g
let gre = real(i(vop))
let gim = imag(i(vop))
wrdata ac_p_{index}.txt gre gim
alter @vxp[acmag]=0
alter @vxi[acmag]=1
ac dec 20 1k 10g
let gre = real(i(voi))
let gim = imag(i(voi))
wrdata ac_i_{index}.txt gre gim
""" for index, ring in enumerate(AC_RING))
    if path == "i":
        title = "v2i_i output against input offset and vring"
        runs = f"""let vlo = {VINT_MARGIN:g} - v(vrefi)
let vhi = {vdd - VINT_MARGIN:g} - v(vrefi)
set vlo = "$&vlo"
set vhi = "$&vhi"
dc Vxi $vlo $vhi {VINT_STEP:g} Voi {RING_TABLE[0]:g} {RING_TABLE[1]:g} {RING_TABLE[2]:g}
wrdata conv_i.txt i(voi)"""
    else:
        title = "v2i_p output against input offset and vring, gain and pole of both"
        runs = f"""dc Vxp {-VPROP_SPAN:g} {VPROP_SPAN:g} {VINT_STEP:g} Vop {RING_TABLE[0]:g} {RING_TABLE[1]:g} {RING_TABLE[2]:g}
wrdata conv_p.txt i(vop)
{ac_runs}"""
    return f"""\
characterise: {title}
{header_lines(header, netlist)}

Vdd     vdd  0  {vdd:g}
{logic_level("en", 1, vdd)}
{bias_sources(bias, False)}
* Inputs held as offsets from their references, outputs held at vring
Vxp     vprop vrefp  dc 0 ac 0
Vxi     vint  vrefi  dc 0 ac 0
Xvp     en vprop vrefp ib_vp outp vdd 0                       v2i_p
Xvi     en vint vrefi ib_vi outi vdd 0                        v2i_i
Vop     outp  0      1.1
Voi     outi  0      1.1
Cw_vprop  vprop 0  6f
Cw_vint   vint  0  6f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
{runs}
echo "converter done"
.endc

.end
"""


# ------------------------------------------------------------------------------
# Filter deck: admittance of vprop and vint as the core joins them
# ------------------------------------------------------------------------------

def filter_deck(header, netlist, vdd, bias):
    return f"""\
characterise: loop filter admittance at vprop and vint, pumps idle
{header_lines(header, netlist)}

Vdd     vdd  0  {vdd:g}
{logic_level("en", 1, vdd)}
{bias_sources(bias, False)}
Iirp    vdd irp dc 20u
Iiri    vdd iri dc 10u
Xpp     en up upb dn dnb irp vprop vrefp vdd 0               pump_p
Xpi     en up upb dn dnb iri preset vrefi vint vdd 0         pump_i
{switch_levels(vdd, 0, 0)}{logic_level("preset", 0, vdd)}
Vxp     vprop vrefp  dc 0 ac 0
Vxi     vint  vrefi  dc 0 ac 0
Xvp     en vprop vrefp ib_vp outp vdd 0                       v2i_p
Xvi     en vint vrefi ib_vi outi vdd 0                        v2i_i
Vop     outp  0      1.1
Voi     outi  0      1.1
{PUMP_LOADS}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
alter @vxp[acmag]=1
ac dec 10 1k 100meg
let yre = real(i(vxp))
let yim = imag(i(vxp))
wrdata y_p.txt yre yim
alter @vxp[acmag]=0
alter @vxi[acmag]=1
ac dec 10 1k 100meg
let yre = real(i(vxi))
let yim = imag(i(vxi))
wrdata y_i.txt yre yim
echo "filter done"
.endc

.end
"""


# ------------------------------------------------------------------------------
# Ring deck: frequency against supply current
# ------------------------------------------------------------------------------

def ring_deck(header, netlist, vdd, points, label):
    runs = "\n".join(f"""\
alter Iring dc={point['current']:.6e}
tran {point['tmax']:.4e} {point['tstop']:.4e} 0 {point['tmax']:.4e}
wrdata {point['file']} v(clk) v(vring)
""" for point in points)
    return f"""\
characterise: ring frequency against its supply current, {label}
{header_lines(header, netlist)}

Vdd     vdd  0  {vdd:g}
{logic_level("en", 1, vdd)}{code_sources(vdd)}
* DAC reference at vdd, so every DAC unit and replica is off and the ring runs
* on the bench's current alone
Xico    en d0 d1 d2 d3 d4 d5 vdd irp iri vring clk vdd 0   ico
Iring   vdd vring dc 1m
Virp    irp 0 0.6
Viri    iri 0 0.6
Cw_vring vring 0 10f
Cclk    clk 0 {LOAD_CLK:g}

.ic v(xico.n0)=0
.option method=trap klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{runs}
echo "ring done"
.endc

.end
"""


# ------------------------------------------------------------------------------
# Detector deck: reset width and wide threshold
# ------------------------------------------------------------------------------

def pfd_schedule():
    """Reference and divider edge times; the divider lags by the offset."""
    offsets = [0.0] * PFD_ALIGNED + list(PFD_OFFSETS)
    ref = [PFD_PERIOD * (index + 0.25) for index in range(len(offsets))]
    div = [time + offset for time, offset in zip(ref, offsets)]
    return np.array(ref), np.array(div), np.array(offsets)


def pwl_clock(rises, vdd, high):
    points = ["0 0"]
    for rise in rises:
        points.append(f"{rise:.5e} 0 {rise + EDGE:.5e} {vdd:g}")
        points.append(f"{rise + high:.5e} {vdd:g} {rise + high + EDGE:.5e} 0")
    return "pwl(" + " ".join(points) + ")"


def pfd_deck(header, netlist, vdd, vrefp, vrefi):
    ref, div, _ = pfd_schedule()
    stop = PFD_PERIOD * len(ref)
    step = 20e-12
    return f"""\
characterise: detector reset width and wide threshold
{header_lines(header, netlist)}

Vdd     vdd  0  {vdd:g}
{logic_level("en", 1, vdd)}
* Clocks with real edges through a driver resistance
Vref_s  ref_s 0 {pwl_clock(ref, vdd, PFD_PERIOD / 2)}
Rref    ref_s ref 200
Vdiv_s  div_s 0 {pwl_clock(div, vdd, PFD_PERIOD / 4)}
Rdiv    div_s div 200
Cw_ref  ref 0 20f
Cw_div  div 0 10f

Xpfd    en ref div up upb dn dnb wide vdd 0                 pfd

* Both pumps as the detector's load, fed by their replica currents
Iirp    vdd irp 40u
Iiri    vdd iri 20u
Vrefp   vrefp 0 {vrefp:.4f}
Vrefi   vrefi 0 {vrefi:.4f}
Xpp     en up upb dn dnb irp vprop vrefp vdd 0              pump_p
Xpi     en up upb dn dnb iri pre vrefi vint vdd 0           pump_i
Vpre    pre 0 0
Vvint   vint 0 {vrefi:.4f}
Cw_up   up  0 8f
Cw_upb  upb 0 8f
Cw_dn   dn  0 8f
Cw_dnb  dnb 0 8f
Cwide   wide 0 5f

.option method=trap klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step:.3e} {stop:.5e} 0 {step:.3e}
wrdata pfd.txt v(up) v(dn) v(wide)
echo "pfd done"
.endc

.end
"""


# ------------------------------------------------------------------------------
# Divider deck: latency from a restart
# ------------------------------------------------------------------------------

def divider_deck(header, netlist, vdd, phase, outputs=2):
    period = 1 / TARGET
    start = 3 * period
    rst = start + phase * period
    stop = start + (outputs * DIVIDER_N + 5) * period
    step = period / STEPS_PER_CYCLE
    levels = "".join(logic_level(f"n{bit}", (DIVIDER_N >> bit) & 1, vdd) for bit in range(6))
    return f"""\
characterise: divider restart latency, restart at {phase:g} of a ring period
{header_lines(header, netlist, [DIVIDER])}

Vdd     vdd  0  {vdd:g}
Vdrv    vdrv 0  {vdd:g}
{levels}
* Ring clock through two kit inverters standing in for the restorer's buffer
Vclk    csrc 0 pulse(0 {vdd:g} 0 {EDGE:g} {EDGE:g} {period / 2 - EDGE:.5e} {period:.5e})
Rclk    csrc c0 200
XPD1    c1  c0 vdrv vdrv  sky130_fd_pr__pfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
XND1    c1  c0 0    0     sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XPD2    clk c1 vdrv vdrv  sky130_fd_pr__pfet_01v8  w=4  l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
XND2    clk c1 0    0     sky130_fd_pr__nfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
Cclk    clk 0 25f

Vrst    rsrc 0 pwl(0 0 {rst:.5e} 0 {rst + EDGE:.5e} {vdd:g})
Rrst    rsrc rst 1k

Xdiv    clk n0 n1 n2 n3 n4 n5 rst out vdd 0 divider
Cout    out 0 30f

.option method=trap klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step:.4e} {stop:.5e} 0 {step:.4e}
wrdata divider_{int(phase * 100):02d}.txt v(clk) v(rst) v(out)
echo "divider done"
.endc

.end
"""


# ------------------------------------------------------------------------------
# Ring DC deck: the ring's own DC current at a held vring
# ------------------------------------------------------------------------------

def ring_dc_deck(header, netlist, vdd):
    lo, hi, step = VRING_SWEEP
    return f"""\
characterise: ring's DC current at a held vring, DAC off
{header_lines(header, netlist)}

Vdd     vdd  0  {vdd:g}
{logic_level("en", 1, vdd)}{code_sources(vdd)}
Xico    en d0 d1 d2 d3 d4 d5 vdd irp iri vring clk vdd 0   ico
Vring   vring 0 1.1
Virp    irp 0 0.65
Viri    iri 0 0.65
Cclk    clk 0 {LOAD_CLK:g}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vring {lo:g} {hi:g} {step:g}
wrdata ring_dc.txt i(vring)
echo "ring dc done"
.endc

.end
"""


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def read_table(path, names, scale):
    """Columns of a DC or AC wrdata file, whose first column is its sweep."""
    try:
        with open(path, encoding="ascii") as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None
    if not header or header[0] != scale:
        raise MeasureError(f"{path}: first column is not {scale}")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    if len(rows) < 2 or any(len(row) != len(header) for row in rows):
        raise MeasureError(f"{path}: too few or ragged rows")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    columns = {name: data[:, header.index(name)] for name in names}
    columns[scale] = data[:, 0]
    return columns


def echoed(log, names):
    return {name: printed(log, name) for name in names}


def grid(path, name, scale, outer):
    """A 2-D DC sweep as (inner sweep values, outer values, table[outer, inner])."""
    data = read_table(path, [name], scale)
    inner_all = data[scale]
    count = len(outer)
    if len(inner_all) % count:
        raise MeasureError(f"{path}: {len(inner_all)} rows for {count} outer values")
    size = len(inner_all) // count
    inner = inner_all[:size]
    if not np.allclose(inner_all.reshape(count, size), inner, atol=1e-9):
        raise MeasureError(f"{path}: the inner sweep does not repeat")
    return inner, np.asarray(outer), data[name].reshape(count, size)


def sweep_values(lo, hi, step):
    return np.round(np.arange(lo, hi + step / 2, step), 9)


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def limits_of(offset, current, fraction):
    """Offsets either side of zero where |current| falls below fraction of its value at zero.

    Returns the last offsets still at or above the fraction, low then high.
    """
    offset = np.asarray(offset, dtype=float)
    magnitude = np.abs(np.asarray(current, dtype=float))
    centre = float(np.interp(0.0, offset, magnitude))
    if not centre > 0:
        raise MeasureError("no pump current at the reference")
    inside = magnitude >= fraction * centre
    middle = int(np.argmin(np.abs(offset)))
    if not inside[middle]:
        raise MeasureError("pump current at the reference is below its own fraction")
    high = middle
    while high + 1 < len(offset) and inside[high + 1]:
        high += 1
    low = middle
    while low > 0 and inside[low - 1]:
        low -= 1
    return float(offset[low]), float(offset[high])


def pole_of(frequency, gain):
    """Low-frequency magnitude of a complex gain and its -3 dB frequency."""
    magnitude = np.abs(np.asarray(gain))
    low = float(magnitude[0])
    if not low > 0:
        raise MeasureError("no gain at the lowest frequency")
    below = np.nonzero(magnitude < low / math.sqrt(2))[0]
    if len(below) == 0:
        raise MeasureError("gain never falls by 3 dB")
    index = int(below[0])
    if index == 0:
        raise MeasureError("gain already 3 dB down at the lowest frequency")
    # Log-log between the points either side
    f1, f2 = math.log(frequency[index - 1]), math.log(frequency[index])
    m1, m2 = math.log(magnitude[index - 1]), math.log(magnitude[index])
    target = math.log(low / math.sqrt(2))
    return low, math.exp(f1 + (target - m1) * (f2 - f1) / (m2 - m1))


def pulse_widths(time, value, level):
    """(start, width) of every high pulse that starts and ends inside the wave."""
    rises = edges(time, value, level, "rise")
    falls = edges(time, value, level, "fall")
    pulses = []
    for rise in rises:
        after = falls[falls > rise]
        if len(after):
            pulses.append((rise, after[0] - rise))
    return pulses


def reset_and_threshold(time, up, dn, wide, level, ref, offsets):
    """Detector reset width at zero phase error and the wide threshold.

    Cycles with coincident edges give the reset width as the mean up and dn
    pulse. The later cycles widen the up pulse; wide is read before the next
    cycle's reference edge, and the threshold lies between the widest pulse
    that left it low and the narrowest that set it.
    """
    up_pulses = pulse_widths(time, up, level)
    dn_pulses = pulse_widths(time, dn, level)
    period = ref[1] - ref[0]
    widths = []
    for index, edge in enumerate(ref):
        found = [width for start, width in up_pulses if edge - 0.5e-9 <= start < edge + period / 2]
        if len(found) != 1:
            raise MeasureError(f"{len(found)} up pulses in detector cycle {index}")
        widths.append(found[0])
    aligned = [index for index, offset in enumerate(offsets) if offset == 0][1:]
    if not aligned:
        raise MeasureError("no aligned detector cycle after the first")
    downs = []
    for index in aligned:
        found = [width for start, width in dn_pulses
                 if ref[index] - 0.5e-9 <= start < ref[index] + period / 2]
        if len(found) != 1:
            raise MeasureError(f"{len(found)} dn pulses in aligned cycle {index}")
        downs.append(found[0])
    reset = 0.5 * (np.mean([widths[index] for index in aligned]) + np.mean(downs))

    swept = [index for index, offset in enumerate(offsets) if offset > 0]
    slope = np.polyfit([offsets[index] for index in swept], [widths[index] for index in swept], 1)[0]
    if not 0.8 < slope < 1.2:
        raise MeasureError(f"up pulses grow {slope:.2f} times the phase error, not once")

    flags = [float(np.interp(edge + period - 1e-9, time, wide)) > level for edge in ref]
    if flags[swept[0]]:
        raise MeasureError("wide set by the narrowest swept pulse")
    first = next((index for index in swept if flags[index]), None)
    if first is None:
        raise MeasureError("wide never set by the swept pulses")
    if not all(flags[index] for index in swept if index >= first):
        raise MeasureError("wide fell again while the pulses grew")
    return float(reset), float(0.5 * (widths[first - 1] + widths[first]))


def restart_latency(time, clk, rst, out, level, n, ratio=True):
    """Ring cycles after N from a restart to the divider's first rising edge.

    With ratio True the run must also hold the next output edge, N ring
    cycles later.
    """
    restart = edges(time, rst, level, "rise")
    if len(restart) != 1:
        raise MeasureError(f"{len(restart)} restart edges")
    outputs = edges(time, out, level, "rise")
    outputs = outputs[outputs > restart[0]]
    if len(outputs) < (2 if ratio else 1):
        raise MeasureError(f"{len(outputs)} divider edges after the restart")
    clocks = edges(time, clk, level, "rise")
    counted = int(np.count_nonzero((clocks > restart[0]) & (clocks < outputs[0])))
    period = np.mean(np.diff(clocks))
    if ratio and abs((outputs[1] - outputs[0]) / period - n) > 0.05:
        raise MeasureError(f"divider ratio {(outputs[1] - outputs[0]) / period:.3f}, not {n}")
    latency = counted - n
    if latency < 0:
        raise MeasureError(f"divider edge {counted} clock edges after the restart, under N")
    return latency


def ring_point(path, vdd, skipped, counted, spread):
    """Frequency and mean vring over the last counted cycles of a ring run.

    Returns None when the run holds too few cycles or an uneven window.
    """
    wave = read_wrdata(path, ["v(clk)", "v(vring)"])
    time = wave["time"]
    rising = edges(time, wave["v(clk)"], vdd / 2, "rise")
    if len(rising) < skipped + counted + 1:
        return None
    window = rising[-(counted + 1):]
    cycles = np.diff(window)
    if np.ptp(cycles) > spread * np.mean(cycles):
        return None
    inside = (time >= window[0]) & (time <= window[-1])
    vring = np.trapezoid(wave["v(vring)"][inside], time[inside]) / (window[-1] - window[0])
    return counted / (window[-1] - window[0]), float(vring)


# ------------------------------------------------------------------------------
# Operating points of the bands
# ------------------------------------------------------------------------------

class Blocks:
    """Measured block tables, and the ring current and frequency they give."""

    def __init__(self, vring, dac, bits, ring_current, ring_frequency, ring_vring,
                 int_offset, prop_offset, ring_table, int_grid, prop_grid):
        self.vring = vring                      # held vring of the DAC sweeps, V
        self.dac = dac                          # code 0 current at each vring, A
        self.bits = bits                        # six bit currents at each vring, A
        self.ring_current = ring_current
        self.ring_frequency = ring_frequency
        self.ring_vring = ring_vring
        self.log_ring = PchipInterpolator(np.log(ring_current), np.log(ring_frequency))
        self.run_vring = PchipInterpolator(np.log(ring_current), ring_vring)
        self.int_offset, self.prop_offset = int_offset, prop_offset
        self.ring_table = ring_table
        self.int_grid, self.prop_grid = int_grid, prop_grid

    def centre(self, code, vring):
        total = np.interp(vring, self.vring, self.dac)
        for bit in range(6):
            if code >> bit & 1:
                total += np.interp(vring, self.vring, self.bits[bit])
        return float(total)

    def converter(self, offsets, table, offset, vring):
        column = np.array([np.interp(offset, offsets, row) for row in table])
        return float(np.interp(vring, self.ring_table, column))

    def frequency(self, current):
        if not self.ring_current[0] <= current <= self.ring_current[-1]:
            raise MeasureError(f"ring current {current * 1e3:.3f} mA outside the measured "
                               f"{self.ring_current[0] * 1e3:.3f} to {self.ring_current[-1] * 1e3:.3f} mA")
        return float(np.exp(self.log_ring(math.log(current))))

    def operating_point(self, code, int_offset=0.0, prop_offset=0.0):
        """Ring current, vring and centre current where the DAC meets the running ring."""
        vring = float(np.median(self.ring_vring))
        for _ in range(40):
            centre = self.centre(code, vring)
            total = (centre + self.converter(self.int_offset, self.int_grid, int_offset, vring)
                     + self.converter(self.prop_offset, self.prop_grid, prop_offset, vring))
            if total <= 0:
                raise MeasureError(f"code {code}: no ring current at offset {int_offset:+.3f} V")
            total = min(max(total, self.ring_current[0]), self.ring_current[-1])
            updated = float(self.run_vring(math.log(total)))
            if abs(updated - vring) < 1e-6:
                break
            vring = updated
        else:
            raise MeasureError(f"code {code}: the ring's operating point did not converge")
        return total, vring, centre


def search_code(band, n, f_ref=F_REF):
    """Code that the successive-approximation search ends on for band frequencies."""
    code = 0
    for bit in range(5, -1, -1):
        trial = code | 1 << bit
        if band[trial] < n * f_ref:
            code = trial
    return code


# ------------------------------------------------------------------------------
# Characterisation
# ------------------------------------------------------------------------------

def ring_plan(currents, guess):
    # The ring runs at 0.85 to 1.19 times the guess at tt, ss and ff, so
    # RING_GUESS still gives 50 steps a cycle and two spare cycles.
    plans = []
    slow, fast = RING_GUESS
    for index, current in enumerate(currents):
        frequency = guess(current)
        plans.append({"index": index, "current": current,
                      "tmax": 1.0 / (STEPS_PER_CYCLE * fast * frequency),
                      "tstop": (RING_SKIPPED + RING_COUNTED + 2) / (slow * frequency),
                      "file": f"ring_{index:02d}.txt", "guess": frequency})
    return plans


def ring_steps(header, netlist, folder, vdd, needs, currents_of, parts=JOBS):
    """Steps of the ring runs, ending in step 'ring': currents, frequency and running vring.

    currents_of(results) gives the bench currents once the steps in needs are
    done. Each pass runs the points left in parts decks side by side, and a
    point with too few or uneven cycles is run again twice as long. Every
    point's run gives the same file in any deck, because each starts from
    its own .ic.
    """
    guess = lambda current: 1.0e9 * (current / 1.5e-3) ** 0.8
    state = {"pending": [], "points": {}}

    def jobs(attempt):
        def make(results):
            if attempt == 1:
                state["currents"] = np.asarray(currents_of(results))
                state["pending"] = ring_plan(state["currents"], guess)
            shares = [state["pending"][part::parts] for part in range(parts)]
            return [Job(folder, f"ring_{attempt}_{part}",
                        ring_deck(header, netlist, vdd, plans, f"pass {attempt}"),
                        [plan["file"] for plan in plans])
                    for part, plans in enumerate(shares) if plans]
        return make

    def read(results, logs):
        retry = []
        for plan in state["pending"]:
            point = ring_point(folder / plan["file"], vdd, RING_SKIPPED, RING_COUNTED, RING_SPREAD)
            if point is None:
                slower = dict(plan, guess=plan["guess"] / 2)
                slower["tstop"] = 2 * plan["tstop"]
                retry.append(slower)
            else:
                state["points"][plan["index"]] = point
        state["pending"] = retry

    def table(results, logs):
        if state["pending"]:
            missing = ", ".join(f"{plan['current'] * 1e3:.3f} mA" for plan in state["pending"])
            raise MeasureError(f"no steady ring after {RING_ATTEMPTS} attempts at {missing}")
        count = len(state["currents"])
        frequency = np.array([state["points"][index][0] for index in range(count)])
        vring = np.array([state["points"][index][1] for index in range(count)])
        if np.any(np.diff(frequency) <= 0):
            raise MeasureError("ring frequency does not rise with its current")
        return state["currents"], frequency, vring

    steps = [Step(f"ring_{attempt}", tuple(needs) if attempt == 1 else (f"ring_{attempt - 1}",),
                  jobs=jobs(attempt), then=read) for attempt in range(1, RING_ATTEMPTS + 1)]
    return steps + [Step("ring", (f"ring_{RING_ATTEMPTS}",), then=table)]


def temperature_of(header):
    found = re.search(r"^\s*\.temp\s+([-+0-9.eE]+)", pathlib.Path(header).read_text(), re.M)
    if not found:
        raise CharacteriseError(f"{header}: no .temp line")
    return float(found.group(1))


def deck_step(folder, name, text, outputs, needs=(), spare=False):
    """A step of one deck, written by text(results)."""
    return Step(name, tuple(needs), jobs=lambda results: [Job(folder, name, text(results), outputs)],
                spare=spare)


def converter_steps(header, netlist, folder, vdd):
    return [deck_step(folder, "converter_i",
                      lambda results: converter_deck(header, netlist, vdd, results["bias"], "i"),
                      ["conv_i.txt"], ("bias",)),
            deck_step(folder, "converter_p",
                      lambda results: converter_deck(header, netlist, vdd, results["bias"], "p"),
                      ["conv_p.txt"] + [f"ac_{path}_{index}.txt" for path in "pi"
                                        for index in range(len(AC_RING))], ("bias",))]


def block_steps(header, netlist, folder, vdd, corner, slots=JOBS):
    """Steps of the block decks, in two lists.

    The first ends in step 'band', whose result holds the fields that the
    band table needs; the block decks that the bands do not need are the
    spare steps of the second list, which ends in step 'blocks' with the
    NoiselessParameters.
    """

    def bias_of(results, logs):
        bias = echoed(logs["bias"], ("vrefp", "vrefi", "ib_ico", "ib_vp", "ib_vi"))
        for name in ("ib_ico", "ib_vp", "ib_vi"):
            if not bias[name] > 0:
                raise MeasureError(f"bias current {name} is {bias[name]:.3g} A")
        return bias

    # DAC, replicas and converters, and the currents the ring runs at
    def tables(results, logs):
        ring_dc = read_table(folder / "ring_dc.txt", ["i(vring)"], "v-sweep")
        vring_grid = ring_dc["v-sweep"]
        basis = {}
        for code in BASIS:
            data = read_table(folder / f"dac_{code:02d}.txt", ["i(vring)"], "v-sweep")
            if len(data["v-sweep"]) != len(vring_grid):
                raise MeasureError(f"dac_{code:02d}.txt: sweep differs from the ring's")
            basis[code] = data["i(vring)"] - ring_dc["i(vring)"]
        dac = basis[0]
        bits = [basis[1 << bit] - basis[0] for bit in range(6)]
        if np.any(dac <= 0) or any(np.any(bit <= 0) for bit in bits):
            raise MeasureError("a DAC bit or the minimum current is not positive")

        replica_p, replica_i = {}, {}
        for code in BASIS:
            data = read_table(folder / f"replica_{code:02d}.txt", ["i(virp)", "i(viri)"], "v-sweep")
            replica_p[code] = data["i(virp)"] - data["i(viri)"]
            replica_i[code] = data["i(viri)"]
            replica_grid = data["v-sweep"]

        ring_table = sweep_values(*RING_TABLE)
        int_offset, _, int_grid = grid(folder / "conv_i.txt", "i(voi)", "v-sweep", ring_table)
        prop_offset, _, prop_grid = grid(folder / "conv_p.txt", "i(vop)", "v-sweep", ring_table)

        low = min(np.interp(vring_grid, vring_grid, dac)) + np.min(int_grid) + np.min(prop_grid)
        high = (np.max(dac + sum(bits)) + np.max(int_grid) + np.max(prop_grid))
        if not low > 0:
            low = 0.5 * float(np.min(dac))
        currents = np.geomspace(0.85 * low, 1.15 * high, RING_POINTS)
        return dict(vring_grid=vring_grid, dac=dac, bits=bits, replica_p=replica_p,
                    replica_i=replica_i, replica_grid=replica_grid, ring_table=ring_table,
                    int_offset=int_offset, int_grid=int_grid, prop_offset=prop_offset,
                    prop_grid=prop_grid, currents=currents)

    # Pumps, operating points of the bands and the converters at 800 MHz
    def band(results, logs):
        table = results["tables"]
        replica_grid = table["replica_grid"]

        def replica(currents, code, voltage):
            total = np.interp(voltage, replica_grid, currents[0])
            for bit in range(6):
                if code >> bit & 1:
                    total += np.interp(voltage, replica_grid, currents[1 << bit] - currents[0])
            return float(total)

        def pump_currents(name, currents):
            up = read_table(folder / f"{name}_up.txt", [f"i(vx{name[-1]})", f"v(ir{name[-1]})"],
                            "i-sweep")
            dn = read_table(folder / f"{name}_dn.txt", [f"i(vx{name[-1]})"], "i-sweep")
            inputs = up["i-sweep"]
            if np.any(up[f"i(vx{name[-1]})"] <= 0) or np.any(dn[f"i(vx{name[-1]})"] >= 0):
                raise MeasureError(f"{name}: up current not into or dn current not out of its node")
            result = []
            for code in range(CODES):
                current = replica(currents, code, 0.65)
                for _ in range(20):
                    voltage = float(np.interp(current, inputs, up[f"v(ir{name[-1]})"]))
                    current = replica(currents, code, voltage)
                if not inputs[0] <= current <= inputs[-1]:
                    raise MeasureError(f"{name}: replica current {current * 1e6:.2f} uA at code "
                                       f"{code} outside the swept input")
                source = float(np.interp(current, inputs, up[f"i(vx{name[-1]})"]))
                sink = -float(np.interp(current, inputs, dn[f"i(vx{name[-1]})"]))
                result.append((source, sink))
            return np.array(result)

        pump_p = pump_currents("pump_p", table["replica_p"])
        pump_i = pump_currents("pump_i", table["replica_i"])

        # vint limits from the integral pump's compliance
        comply_up = read_table(folder / "comply_up.txt", ["i(vxi)"], "v-sweep")
        comply_dn = read_table(folder / "comply_dn.txt", ["i(vxi)"], "v-sweep")
        vint_high = limits_of(comply_up["v-sweep"], comply_up["i(vxi)"], COMPLIANCE)[1]
        vint_low = limits_of(comply_dn["v-sweep"], comply_dn["i(vxi)"], COMPLIANCE)[0]

        currents, ring_frequency, ring_vring = results["ring"]
        ring_table = table["ring_table"]
        int_offset, int_grid = table["int_offset"], table["int_grid"]
        prop_offset, prop_grid = table["prop_offset"], table["prop_grid"]
        blocks = Blocks(table["vring_grid"], table["dac"], table["bits"], currents, ring_frequency,
                        ring_vring, int_offset, prop_offset, ring_table, int_grid, prop_grid)

        # Centre currents where each code runs with vint and vprop at their references
        points = [blocks.operating_point(code) for code in range(CODES)]
        centre = [point[2] for point in points]
        band_mid = np.array([blocks.frequency(point[0]) for point in points])

        # Band table at the osc bench's fine settings, for the search and the preset
        bands = np.array([[blocks.frequency(blocks.operating_point(code, offset)[0])
                           for offset in (-FINE, 0.0, FINE)] for code in range(CODES)])
        with open(folder / "bands.csv", "w") as handle:
            handle.write("code,f_lo_mhz,f_mid_mhz,f_hi_mhz\n")
            for code, row in enumerate(bands / 1e6):
                handle.write(f"{code},{row[0]:.3f},{row[1]:.3f},{row[2]:.3f}\n")

        # Converter tables and small signal at the vring where the ring runs at 800 MHz
        if not ring_frequency[0] < TARGET < ring_frequency[-1]:
            raise MeasureError(f"{TARGET / 1e6:.0f} MHz outside the ring's measured range")
        target_current = math.exp(np.interp(math.log(TARGET), np.log(ring_frequency),
                                            np.log(currents)))
        target_vring = float(blocks.run_vring(math.log(target_current)))
        int_current = np.array([np.interp(target_vring, ring_table, int_grid[:, index])
                                for index in range(len(int_offset))])
        prop_current = np.array([np.interp(target_vring, ring_table, prop_grid[:, index])
                                 for index in range(len(prop_offset))])
        keep = (int_offset >= vint_low - VINT_STEP / 2) & (int_offset <= vint_high + VINT_STEP / 2)
        int_offset_kept, int_current_kept = int_offset[keep], int_current[keep]
        for name, values in (("int_current", int_current_kept), ("prop_current", prop_current)):
            if not values[-1] > values[0] or np.any(np.diff(values) < -1e-6 * np.ptp(values)):
                raise MeasureError(f"{name} falls with its input offset")

        gains = {}
        for path in "pi":
            values = []
            for index in range(len(AC_RING)):
                data = read_table(folder / f"ac_{path}_{index}.txt", ["gre", "gim"], "frequency")
                values.append(pole_of(data["frequency"], data["gre"] + 1j * data["gim"]))
            gains[path] = (float(np.interp(target_vring, AC_RING, [value[0] for value in values])),
                           float(np.interp(target_vring, AC_RING, [value[1] for value in values])))

        bias = results["bias"]
        fields = dict(
            label=f"{corner} {temperature_of(header):g}C {vdd:.2f}V model run",
            f_ref=F_REF,
            ring_current=list(currents), ring_frequency=list(ring_frequency),
            centre_current=centre,
            pump_p_current=list(pump_p.mean(axis=1)), pump_i_current=list(pump_i.mean(axis=1)),
            prop_offset=list(prop_offset), prop_current=list(prop_current),
            int_offset=list(int_offset_kept), int_current=list(int_current_kept),
            g_p=gains["p"][0], g_i=gains["i"][0], pole_p=gains["p"][1], pole_i=gains["i"][1],
            vrefp=bias["vrefp"], vrefi=bias["vrefi"], vint_preset=bias["vrefi"],
            vint_min=bias["vrefi"] + vint_low, vint_max=bias["vrefi"] + vint_high,
        )
        extra = {"band_mid": band_mid, "bands": bands, "blocks": blocks, "pump_p": pump_p,
                 "pump_i": pump_i, "vring_800": target_vring, "bias": bias}
        return fields, extra

    # Loop filter, detector and divider
    def finish(results, logs):
        fields, extra = results["band"]
        fields, extra = dict(fields), dict(extra)
        filter_fields = filter_and_detector(folder, vdd)
        latencies = []
        for phase in DIVIDER_PHASES:
            wave = read_wrdata(folder / f"divider_{int(phase * 100):02d}.txt",
                               ["v(clk)", "v(rst)", "v(out)"])
            latencies.append(restart_latency(wave["time"], wave["v(clk)"], wave["v(rst)"],
                                             wave["v(out)"], vdd / 2, DIVIDER_N,
                                             ratio=phase == DIVIDER_RATIOED))
        if max(latencies) - min(latencies) > 1:
            raise MeasureError(f"divider latency moves with the restart phase: {latencies}")

        fields.update(filter_fields, divider_latency=int(max(latencies)))
        extra.update(latencies=latencies, fields=fields)
        characterise.last = extra
        fields = dict(fields, ring_noise_1mhz=None, ring_flicker_corner=None, noise=[])
        return NoiselessParameters(**fields)

    basis_files = [f"dac_{code:02d}.txt" for code in BASIS] + \
                  [f"replica_{code:02d}.txt" for code in BASIS]
    chain = [
        Step("bias", jobs=lambda results: [Job(folder, "bias", bias_deck(header, netlist, vdd), [])],
             then=bias_of),
        deck_step(folder, "ring_dc", lambda results: ring_dc_deck(header, netlist, vdd),
                  ["ring_dc.txt"]),
        *converter_steps(header, netlist, folder, vdd),
        deck_step(folder, "dac", lambda results: dac_deck(header, netlist, vdd, results["bias"]),
                  basis_files, ("bias",)),
        *[deck_step(folder, part, lambda results, part=part: pump_deck(header, netlist, vdd,
                                                                       results["bias"], part),
                    [f"{name}_{label}.txt" for name in names for label in ("up", "dn")], ("bias",))
          for part, names in (("pump", ("pump_p", "pump_i")), ("comply", ("comply",)))],
        Step("tables", ("ring_dc", "dac", "converter_i", "converter_p"), then=tables),
        *ring_steps(header, netlist, folder, vdd, ("tables",),
                    lambda results: results["tables"]["currents"], slots),
        Step("band", ("bias", "tables", "pump", "comply", "ring"), then=band),
    ]

    # Longest spare decks first, so that the last ones are short
    dividers = [deck_step(folder, f"divider_{int(phase * 100):02d}",
                          lambda results, phase=phase: divider_deck(
                              header, netlist, vdd, phase, 2 if phase == DIVIDER_RATIOED else 1),
                          [f"divider_{int(phase * 100):02d}.txt"], spare=True)
                for phase in DIVIDER_PHASES]
    rest = [
        deck_step(folder, "pfd", lambda results: pfd_deck(header, netlist, vdd,
                                                          results["bias"]["vrefp"],
                                                          results["bias"]["vrefi"]),
                  ["pfd.txt"], ("bias",), spare=True),
        *dividers,
        deck_step(folder, "filter", lambda results: filter_deck(header, netlist, vdd, results["bias"]),
                  ["y_p.txt", "y_i.txt"], ("bias",), spare=True),
        Step("blocks", ("band", "filter", "pfd") + tuple(step.name for step in dividers),
             then=finish),
    ]
    return chain, rest


def filter_and_detector(folder, vdd):
    """r_p, c_r and c_i from the filter run and the detector's reset and wide threshold."""
    folder = pathlib.Path(folder)
    admittance_p = read_table(folder / "y_p.txt", ["yre", "yim"], "frequency")
    admittance_i = read_table(folder / "y_i.txt", ["yre", "yim"], "frequency")
    # i(vxp) flows out of vprop into the source, so the node's admittance is its negative
    r_p = -1.0 / float(np.interp(3, np.log10(admittance_p["frequency"]), admittance_p["yre"]))
    omega = 2 * math.pi * 1e6
    c_r = -float(np.interp(6, np.log10(admittance_p["frequency"]), admittance_p["yim"])) / omega
    omega = 2 * math.pi * 1e5
    c_i = -float(np.interp(5, np.log10(admittance_i["frequency"]), admittance_i["yim"])) / omega

    wave = read_wrdata(folder / "pfd.txt", ["v(up)", "v(dn)", "v(wide)"])
    ref, _, offsets = pfd_schedule()
    reset, threshold = reset_and_threshold(wave["time"], wave["v(up)"], wave["v(dn)"],
                                           wave["v(wide)"], vdd / 2, ref, offsets)
    return dict(r_p=r_p, c_r=c_r, c_i=c_i, pfd_reset_width=reset, wide_threshold=threshold)


class BandView(LoopParameters):
    """The ring, DAC and converter fields of LoopParameters alone.

    band_table() needs no more, so the code for the noise runs is found by
    the same arithmetic before the detector, divider and filter decks end.
    """

    BAND_FIELDS = ("f_ref", "ring_current", "ring_frequency", "centre_current",
                   "prop_offset", "prop_current", "int_offset", "int_current")

    def __init__(self, fields):
        for name in self.BAND_FIELDS:
            setattr(self, name, fields[name])


def noise_code(band):
    """Code that the search picks for N = 32 and its band frequency, from LoopParameters.band_table()."""
    code = search_code(band, int(TARGET / F_REF), F_REF)
    return code, float(band[code])


@dataclasses.dataclass
class Characterisation:
    parameters:  object   # NoiselessParameters
    noisy:       object   # LoopParameters with the noise sources, or None
    noise_error: object   # error that ended the noise runs, or None
    block_cpu:   float    # ngspice CPU time of the block decks, s
    noise_cpu:   float    # ngspice CPU time of the noise decks, s


def characterisation(header, netlist, folder, vdd, corner, noise=True, slots=JOBS):
    """Block decks and, with noise, the noise runs of benches/noise.py, in one schedule.

    The noise runs start as soon as the band table gives their code, beside
    the detector, divider and filter decks. A failed noise run leaves the
    noiseless parameters and its error in the result.
    """
    header, netlist = (str(pathlib.Path(path).resolve()) for path in (header, netlist))
    for path in (header, netlist, DIVIDER):
        if not pathlib.Path(path).is_file():
            raise CharacteriseError(f"{path} not found")
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(vdd)
    start = cpu_seconds()

    temperature_of(header)
    chain, rest = block_steps(header, netlist, folder, vdd, corner, slots)
    extra = []
    if noise:
        from noise import noise_steps
        extra = [Step("noise_code", ("band",),
                      then=lambda results, logs: noise_code(BandView(results["band"][0]).band_table())),
                 *noise_steps(header, netlist, folder / "noise", vdd, corner, "noise_code",
                              "noise_reset"),
                 Step("noise_reset", ("blocks",),
                      then=lambda results, logs: results["blocks"].pfd_reset_width)]
        for step in extra:
            step.optional = True

        # The spare decks wait for the band table, so that every slot is
        # free for the ring runs, which the noise runs wait for. The pump
        # decks start beside converter_i, because the band table needs them
        # and under load they ran as long as converter_i.
        for step in rest:
            if step.spare:
                step.needs += ("band",)
        pumps = [step for step in chain if step.name in ("comply", "pump")]
        for step in pumps:
            chain.remove(step)
        place = [step.name for step in chain].index("converter_i") + 1
        chain[place:place] = sorted(pumps, key=lambda step: step.name)
    spent = {}
    results = run_steps(chain + extra + rest, slots, spent)

    parameters = results["blocks"]
    noisy = error = None
    if noise:
        found = results["noise"]
        if isinstance(found, StepFailure):
            error = found.error
        else:
            fields = {field.name: getattr(parameters, field.name)
                      for field in dataclasses.fields(LoopParameters)}
            fields.update(ring_noise_1mhz=found.ring_noise_1mhz,
                          ring_flicker_corner=found.ring_flicker_corner, noise=found.sources)
            noisy = LoopParameters(**fields)
            if noise_code(parameters.band_table()) != results["noise_code"]:
                raise CharacteriseError("the noise runs' code differs from the parameters' search")
    noise_names = {step.name for step in extra}
    characterise.last["cpu_s"] = cpu_seconds() - start
    return Characterisation(parameters, noisy, error,
                            sum(value for name, value in spent.items() if name not in noise_names),
                            sum(value for name, value in spent.items() if name in noise_names))


def characterise(header, netlist, folder, vdd, corner, noise=True, slots=JOBS):
    """LoopParameters of one corner from short block simulations.

    header and netlist are the corner's model header and the cells; folder
    takes the decks and their outputs. With noise False the noise runs are
    left out, for benches that need no jitter estimate. The block tables of
    the last call stay in characterise.last.
    """
    run = characterisation(header, netlist, folder, vdd, corner, noise, slots)
    if run.noise_error is not None:
        raise run.noise_error
    return run.noisy if noise else run.parameters


class NoiselessParameters(LoopParameters):
    """LoopParameters measured without the noise runs.

    The ring noise fields are None and the noise list is empty, so no jitter
    can be estimated from them.
    """

    def validate(self):
        if self.ring_noise_1mhz is not None or self.ring_flicker_corner is not None or self.noise:
            raise ParameterError("noise fields set on parameters measured without noise")
        measured = copy.copy(self)
        measured.ring_noise_1mhz = 0.0
        measured.ring_flicker_corner = 0.0
        LoopParameters.validate(measured)


def with_noise(parameters, header, netlist, folder, vdd, corner):
    """The parameters with the noise sources at the code the search picks for 800 MHz."""
    from noise import noise_sources

    code, hint = noise_code(parameters.band_table())
    result = noise_sources(str(header), str(netlist), str(folder), vdd, corner, code,
                           parameters.pfd_reset_width, frequency_hint=hint)
    fields = {field.name: getattr(parameters, field.name)
              for field in dataclasses.fields(LoopParameters)}
    fields.update(ring_noise_1mhz=result.ring_noise_1mhz,
                  ring_flicker_corner=result.ring_flicker_corner, noise=result.sources)
    return LoopParameters(**fields)


characterise.last = None


# ------------------------------------------------------------------------------
# Band table alone
# ------------------------------------------------------------------------------
# The same bias, DAC, converter and ring decks as characterise(), so the table
# equals its bands.csv. The pump, filter, detector and divider decks are left
# out because the bands do not depend on them.

def fine_bands(blocks):
    """Frequency of every code at vint - vrefi = -FINE, 0 and +FINE, in MHz."""
    return np.array([[blocks.frequency(blocks.operating_point(code, offset)[0])
                      for offset in (-FINE, 0.0, FINE)] for code in range(CODES)]) / 1e6


def band_table(header, netlist, folder, vdd, slots=JOBS):
    """Band table in MHz from the block decks the bands need; writes bands.csv."""
    header, netlist = (str(pathlib.Path(path).resolve()) for path in (header, netlist))
    for path in (header, netlist):
        if not pathlib.Path(path).is_file():
            raise CharacteriseError(f"{path} not found")
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(vdd)

    def bands(results, logs):
        tables = results["tables"]
        currents, ring_frequency, ring_vring = results["ring"]
        return fine_bands(Blocks(tables["vring_grid"], tables["dac"], tables["bits"], currents,
                                 ring_frequency, ring_vring, tables["int_offset"],
                                 tables["prop_offset"], tables["ring_table"], tables["int_grid"],
                                 tables["prop_grid"]))

    chain, _ = block_steps(header, netlist, folder, vdd, "", slots)
    steps = [step for step in chain if step.name not in ("pump", "comply", "band")]
    table = run_steps(steps + [Step("bands", ("tables", "ring"), then=bands)], slots)["bands"]
    with open(folder / "bands.csv", "w") as handle:
        handle.write("code,f_lo_mhz,f_mid_mhz,f_hi_mhz\n")
        for code, row in enumerate(table):
            handle.write(f"{code},{row[0]:.3f},{row[1]:.3f},{row[2]:.3f}\n")
    return table
