import re

from sugrid import cli


def replace(argv, option, value):
    argv = list(argv)
    argv[argv.index(option) + 1] = value
    return argv


def run(argv, capsys):
    try:
        code = cli.main(argv)
    except SystemExit as exit:
        code = exit.code
    return code, capsys.readouterr().err


def assert_nothing_written(folder):
    assert not folder.exists() or not any(folder.iterdir()), sorted(path.name for path in folder.rglob("*"))


def assert_refused(argv, message, folder, capsys):
    """The command exits with status 2, says why, and writes nothing into folder."""
    out = folder / "out"
    code, error = run(argv + ["--out", str(out)], capsys)

    assert code == 2
    assert re.search(message, error), error
    assert_nothing_written(out)
