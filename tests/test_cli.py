"""The command-line steps' own names."""
import inspect
import re

from scant_margin import cli


def test_no_name_of_the_cli_hides_a_module_it_imports():
    # A checker named as a module (check_tables) once left 'build' calling a function for the module
    source = inspect.getsource(cli)
    imported = re.search(r"from \. import \(([^)]*)\)", source).group(1)
    names = [n.strip() for n in imported.replace("\n", " ").split(",") if n.strip()]
    print(f"modules imported by the cli: {', '.join(names)}")
    assert len(names) > 5
    for name in names:
        assert inspect.ismodule(getattr(cli, name)), f"cli.{name} is no longer the module it imports"
