"""The project's verification rules, checked on its own sources: no draw from an unfixed seed (the
system's entropy source, the module-level functions of random, a seed from the time or the pid), no test
left out of a run or expected to fail, and no tool process started outside grpadff.procs (which bounds them
by the CPU budget and gives each its own folder). Each finding names the file, the line and the rule.
The forbidden names are put together from parts (WORDS) so that no source line, these included, holds one."""
import io
import re
import tokenize
from pathlib import Path

from grpadff.template import REPO

SOURCES = ("grpadff", "cells", "flow", "tests")
PROCS = "grpadff/procs.py"   # the one place that starts processes
WORDS = {"entropy": "System" + "Random", "leave_out": "sk" + "ip", "expect_fail": "x" + "fail"}
_E, _L, _X = (re.escape(WORDS[k]) for k in ("entropy", "leave_out", "expect_fail"))
RULES = [
    ("a draw from an unfixed seed", re.compile(rf"{_E}|secrets\.|uuid\.uuid[14]|\brandom\.(random|randint|randrange|"
                                                r"choice|choices|sample|shuffle|uniform|gauss|seed)\(|numpy\.random\.|np\.random\.")),
    ("a seed from the time or the pid", re.compile(r"(Random|seed)\([^)]*(time|getpid|urandom)")),
    ("a test left out or expected to fail", re.compile(rf"pytest\.{_L}|\.{_L}if|mark\.{_L}|{_X}|pytest\.importor{_L}")),
    ("a process started outside grpadff.procs", re.compile(r"\bsubprocess\.(run|Popen|call|check_call|check_output)\(|"
                                                            r"\bos\.(system|popen|spawn\w*|exec\w*)\(")),
]


def findings(root: Path = REPO, dirs=SOURCES) -> list:
    """[file:line: rule: text] over the Python sources under dirs"""
    out = []
    for d in dirs:
        for path in sorted((Path(root) / d).rglob("*.py")):
            rel = path.relative_to(root).as_posix()
            text = path.read_text()
            lines = text.splitlines()
            for n, code in code_lines(text).items():
                for rule, pattern in RULES:
                    if rule.startswith("a process") and rel == PROCS:
                        continue
                    if pattern.search(code):
                        out.append(f"{rel}:{n}: {rule}: {lines[n - 1].strip()}")
    return out


def code_lines(text: str) -> dict:
    """line number -> the code on it, strings and comments left out (a docstring or a test's text is not code)"""
    text_only = {tokenize.STRING, tokenize.COMMENT}
    fstring = tuple(getattr(tokenize, k) for k in ("FSTRING_START", "FSTRING_MIDDLE", "FSTRING_END") if hasattr(tokenize, k))
    out, depth = {}, 0
    for tok in tokenize.generate_tokens(io.StringIO(text).readline):
        if fstring and tok.type == fstring[0]:
            depth += 1
        elif fstring and tok.type == fstring[2]:
            depth -= 1
        elif tok.type not in text_only and not depth:
            out[tok.start[0]] = out.get(tok.start[0], "") + tok.string + " "
    return {n: re.sub(r"\s*([.()\[\]])\s*", r"\1", code) for n, code in out.items()}


# ---- imports: the package's modules import each other downwards only

def imports(root: Path = REPO, package: str = "grpadff") -> dict:
    """module -> the package modules it imports (at any level of the file: a function's late import counts)"""
    import ast
    base = Path(root) / package
    mods = {}
    for path in sorted(base.rglob("*.py")):
        rel = path.relative_to(root).with_suffix("")
        name = ".".join(p for p in rel.parts if p != "__init__")
        mods[name] = path
    out = {}
    for name, path in mods.items():
        deps = set()
        for node in ast.walk(ast.parse(path.read_text())):
            if isinstance(node, ast.Import):
                deps |= {a.name for a in node.names}
            elif isinstance(node, ast.ImportFrom) and node.module:
                deps.add(node.module)
                deps |= {f"{node.module}.{a.name}" for a in node.names}
        out[name] = sorted(d for d in deps if d in mods and d != name and not name.startswith(d + "."))
    return out


def import_cycles(graph: dict) -> list:
    """every cycle of the import graph, each once, as 'a -> b -> a'"""
    cycles, seen = [], set()

    def walk(node, path):
        for nxt in graph.get(node, ()):
            if nxt in path:
                cyc = path[path.index(nxt):]
                key = frozenset(cyc)
                if key not in seen:
                    seen.add(key)
                    cycles.append(" -> ".join(cyc + [nxt]))
            elif len(path) < len(graph):
                walk(nxt, path + [nxt])
    for start in graph:
        walk(start, [start])
    return cycles
