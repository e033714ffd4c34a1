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
