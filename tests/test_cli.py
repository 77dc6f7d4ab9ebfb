"""Command-line help"""

import argparse
import os
import re

import pytest

from futlib import cli, delvto, extract, kit, report, supplies, vtp, whencheck

DEFAULT = re.compile(r"\(default: ([^)]*)\)")


def stated(default):
    """The text a help line must hold for a default, or None where any wording serves."""
    if isinstance(default, bool) or default is None:
        return None
    if isinstance(default, float):
        return f"{default:g}"
    if isinstance(default, int):
        return str(default)
    if isinstance(default, str) and os.sep not in default:
        return default
    if isinstance(default, list) and default and all(isinstance(item, str) for item in default):
        return " ".join(default)
    return None


def help_problems(parser):
    """Every subcommand or option of a parser, its subcommands' included, whose help is missing or incomplete.

    A required option's help must say "(required)". Any other option's help
    must state its default as "(default: ...)", and a number or word given as
    the default must appear in that statement.
    """
    problems = []
    for action in parser._actions:
        if isinstance(action, argparse._HelpAction):
            continue
        if isinstance(action, argparse._SubParsersAction):
            helped = {choice.dest for choice in action._choices_actions if choice.help}
            for name, subparser in action.choices.items():
                if name not in helped:
                    problems.append(f"{parser.prog} {name}: subcommand without help")
                problems += help_problems(subparser)
            continue
        name = f"{parser.prog} {'/'.join(action.option_strings) or action.dest}"
        text = action.help
        if not text or text == argparse.SUPPRESS:
            problems.append(f"{name}: no help")
        elif action.required:
            if "(required)" not in text:
                problems.append(f"{name}: help does not say (required)")
        else:
            statement = DEFAULT.search(text)
            value = stated(action.default)
            if not statement:
                problems.append(f"{name}: help states no default")
            elif value is not None and value not in statement.group(1):
                problems.append(f"{name}: default {action.default!r} is not in {statement.group(0)!r}")
    return problems


def every_parser(parser):
    yield parser
    for action in parser._actions:
        if isinstance(action, argparse._SubParsersAction):
            for subparser in action.choices.values():
                yield from every_parser(subparser)


PARSERS = {"futlib": cli.argument_parser, "python3 -m futlib.extract": extract.argument_parser,
           "python3 -m futlib.kit": kit.argument_parser, "python3 -m futlib.vtp": vtp.argument_parser,
           "python3 -m futlib.delvto": delvto.argument_parser, "python3 -m futlib.whencheck": whencheck.argument_parser,
           "python3 -m futlib.supplies": supplies.argument_parser,
           **{f"python3 -m futlib.report {name}".strip(): (lambda name=name: report.parsers()[name])
              for name in report.parsers()}}


@pytest.mark.parametrize("name", PARSERS)
def test_every_option_has_help(name):
    parser = PARSERS[name]()
    parsers = list(every_parser(parser))
    print(f"{name}: {len(parsers)} parsers, {sum(len(item._actions) for item in parsers)} actions")
    assert help_problems(parser) == []

    # A stray % in a help line breaks argparse's formatting
    for item in parsers:
        assert item.format_help()


def test_futlib_lib_help_lists_units_and_defaults(capsys):
    print("futlib lib --help gives the age in years and the worker default")
    with pytest.raises(SystemExit):
        cli.main(["lib", "--help"])
    text = " ".join(capsys.readouterr().out.split())
    assert "--age AGE age of the library in years (required)" in text
    assert "(default: the machine's cores)" in text
    assert f"(default: {cli.DEFAULT_SAMPLES})" in text


def test_check_finds_bare_and_incomplete_options():
    print("the help check finds a bare option, a missing default or (required), and a wrong default, in a subcommand too")
    parser = argparse.ArgumentParser(prog="case")
    parser.add_argument("--bare", default=None)
    parser.add_argument("--count", type=int, default=4, help="how many (default: 5)")
    parser.add_argument("--ratio", type=float, default=0.5, help="a fraction from 0 to 1")
    parser.add_argument("--needed", required=True, help="a file")
    parser.add_argument("--fine", type=float, default=16.0, help="age in years (default: 16)")
    commands = parser.add_subparsers(dest="command")
    commands.add_parser("quiet").add_argument("--hidden", default="x", help=argparse.SUPPRESS)
    commands.add_parser("told", help="a told subcommand").add_argument("--words", nargs="+", default=["a", "b"],
                                                                      help="words (default: a b)")
    problems = help_problems(parser)
    print("\n".join(problems))
    assert problems == [
        "case --bare: no help",
        "case --count: default 4 is not in '(default: 5)'",
        "case --ratio: help states no default",
        "case --needed: help does not say (required)",
        "case quiet: subcommand without help",
        "case quiet --hidden: no help",
    ]


@pytest.mark.parametrize("default, help_text", [(4, "how many (default: 4)"), (None, "workers (default: every core)"),
                                                ("rc", "mode (default: rc)"), ([], "pins (default: none)")])
def test_check_passes_a_stated_default(default, help_text):
    parser = argparse.ArgumentParser(prog="case")
    parser.add_argument("--option", default=default, help=help_text)
    assert help_problems(parser) == []
