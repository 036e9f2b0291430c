import functools
import hashlib
import json
import math
import os
import shutil
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

import jinja2

from . import kits
from .errors import ObringdelayError

DECK_FOLDER = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "decks")
POINTS_PER_SESSION = 50
RETRIES = 1


class SimulationError(ObringdelayError):
    pass


@dataclass
class Session:
    name: str
    deck: str
    inputs: list
    expected: dict
    osdi: str | None
    results: dict = field(default_factory=dict)
    cpu_seconds: float = 0.0
    init: tuple = ()


def available_cores():
    # a taskset or cgroup limit shows in the affinity mask, not in cpu_count
    return len(os.sched_getaffinity(0))


def osdi_module():
    try:
        return kits.ASAP7.osdi()
    except kits.KitError as error:
        raise SimulationError(str(error)) from None


def model_card(corner):
    try:
        return kits.ASAP7.model_file(corner)
    except kits.KitError as error:
        raise SimulationError(str(error)) from None


@functools.lru_cache(maxsize=1)
def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(DECK_FOLDER), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def render(template, **context):
    return environment().get_template(template).render(**context)


def chunks(points, size=POINTS_PER_SESSION):
    return [points[start:start + size] for start in range(0, len(points), size)]


def cache_key(session):
    digest = hashlib.sha256(session.deck.encode())
    for path in [session.osdi, *session.inputs]:
        if path is None:
            continue
        with open(path, "rb") as handle:
            digest.update(hashlib.sha256(handle.read()).digest())
    if session.init:
        digest.update("\n".join(session.init).encode())
    return digest.hexdigest()


def parse_output(session, text):
    results = {}
    for line in text.splitlines():
        fields = line.strip().strip('"').split()
        if not fields or fields[0] != "result":
            continue
        values = {}
        key = None
        for token in fields[1:]:
            if "=" in token:
                key, _, first = token.partition("=")
                values[key] = [first] if first else []
            elif key is not None:
                values[key].append(token)
        if "point" not in values or len(values["point"]) != 1:
            raise SimulationError(f"{session.name}: result line without a point: {line.strip()}")
        results.setdefault(int(values.pop("point")[0]), {}).update(values)

    parsed = {}
    for point, names in session.expected.items():
        if point not in results:
            raise SimulationError(f"{session.name}: point {point} gave no result line")
        parsed[point] = {}
        for name in names:
            words = results[point].get(name)
            if not words:
                raise SimulationError(f"{session.name}: point {point}: {name} is missing or failed")
            try:
                numbers = [float(word) for word in words]
            except ValueError:
                raise SimulationError(f"{session.name}: point {point}: {name} is not a number: {' '.join(words)}")
            if not all(math.isfinite(number) for number in numbers):
                raise SimulationError(f"{session.name}: point {point}: {name} is not finite")
            parsed[point][name] = numbers[0] if len(numbers) == 1 else numbers
    return parsed


def run_folder(run_root, name, deck, osdi, init=()):
    """a fresh folder for one ngspice run, with its deck and a .spiceinit that keeps it on one thread and loads the
    kit's OSDI module, if it has one"""
    folder = os.path.join(run_root, name)
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    lines = ["set num_threads=1", *([f"osdi {osdi}"] if osdi else []), *init]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    with open(os.path.join(folder, "deck.sp"), "w") as handle:
        handle.write(deck)
    return folder


def cached(cache_folder, key):
    """(results by point, CPU seconds) stored under key, or None"""
    path = os.path.join(cache_folder, key + ".json")
    if not os.path.exists(path):
        return None
    with open(path) as handle:
        stored = json.load(handle)
    return {int(point): values for point, values in stored["results"].items()}, stored["cpu_seconds"]


def store(cache_folder, key, results, cpu_seconds):
    os.makedirs(cache_folder, exist_ok=True)
    with open(os.path.join(cache_folder, key + ".json"), "w") as handle:
        json.dump({"results": results, "cpu_seconds": cpu_seconds}, handle)


def run_session(session, run_root, cache_folder=None):
    key = cache_key(session) if cache_folder else None
    if key:
        found = cached(cache_folder, key)
        if found:
            session.results, session.cpu_seconds = found
            return session

    folder = run_folder(run_root, session.name, session.deck, session.osdi, session.init)
    for attempt in range(RETRIES + 1):
        status, output, log, cpu = run_ngspice(folder)
        session.cpu_seconds += cpu
        if status == 0:
            break
    else:
        tail = "\n".join(log.splitlines()[-15:])
        raise SimulationError(f"{session.name}: ngspice exited with {status}\n{tail}")

    session.results = parse_output(session, output)
    if key:
        store(cache_folder, key, session.results, session.cpu_seconds)
    return session


def run_ngspice(folder):
    """exit status, standard output, the whole log and the CPU seconds of one batch run of deck.sp"""
    log = os.path.join(folder, "ngspice.log")
    with open(log, "w") as errors:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=subprocess.PIPE, stderr=errors,
                                   text=True)
        output = process.stdout.read()
        process.stdout.close()
        # wait4 gives this child's own CPU time, which a thread-shared getrusage cannot
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    with open(log) as handle:
        text = output + handle.read()
    with open(log, "w") as handle:
        handle.write(text)
    return process.returncode, output, text, usage.ru_utime + usage.ru_stime


def run_sessions(sessions, run_root, cache_folder=None, jobs=None, label=""):
    if not shutil.which("ngspice"):
        raise SimulationError("ngspice is not on PATH")
    names = [session.name for session in sessions]
    if len(set(names)) != len(names):
        raise SimulationError("two sessions share a run folder name")
    jobs = jobs or available_cores()
    done = 0
    lock = threading.Lock()

    def run(session):
        nonlocal done
        run_session(session, run_root, cache_folder)
        with lock:
            done += 1
            print(f"obringdelay: {label or run_root}: {done} of {len(sessions)} sessions done ({session.name})",
                  file=sys.stderr, flush=True)
        return session

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(run, sessions))



def run_points(context, batches, measures, weight=None):
    """batches: [(name, render, points)], render(points) giving the deck of a list of points; returns, a batch, the
    (values, CPU seconds) of its points in order. Each point is cached under the key of the deck that holds it alone,
    so a point run in a session of any size finds it, and a session's CPU time is shared out by weight (a function of
    a point's values), evenly without one."""
    done, sessions, members = [], [], []
    for name, render, points in batches:
        if context.cache_folder:
            keys = [cache_key(context.session(name, render([point]), {})) for point in points]
            found = [cached(context.cache_folder, key) for key in keys]
        else:
            keys, found = [None] * len(points), [None] * len(points)
        done.append([None if entry is None else (entry[0][0], entry[1]) for entry in found])
        missing = [index for index, entry in enumerate(found) if entry is None]
        if not missing:
            continue
        for part, group in enumerate(context.groups(missing)):
            sessions.append(context.session(f"{name}_{part}", render([points[index] for index in group]),
                                            {position: measures for position in range(len(group))}))
            members.append((len(done) - 1, keys, group))
    if not sessions:
        return done
    run_sessions(sessions, context.run_root, None, context.jobs, context.label)

    for session, (batch, keys, group) in zip(sessions, members):
        shares = [weight(session.results[position]) if weight else 1.0 for position in range(len(group))]
        if not sum(shares) > 0:
            raise SimulationError(f"{session.name}: the points' weights do not share out its CPU time: {shares}")
        for position, index in enumerate(group):
            cpu = session.cpu_seconds * shares[position] / sum(shares)
            done[batch][index] = (session.results[position], cpu)
            if context.cache_folder:
                store(context.cache_folder, keys[index], {0: session.results[position]}, cpu)
    return done
