# written by hand for tests/test_datasheet.py from good.toml, no header
page = "kit.rst"
corners = ["tt_test", "ss_test"]
loads = [5.0, 20.0]
load_unit = "fF"
columns = ["figure", "unit", "corner", "condition", "library", "kit", "ratio"]

[[cell]]
name = "test_th22"
kit = "test_maj3"
setup = "test_maj3 with X fed back to C"
area = { unit = "um2", library = 4.795, kit = 3.5, ratio = 1.37 }
figures = [
    ["delay rise", "ps", "tt_test", "5 fF", 100.0, 900.0, 0.111],
    ["delay fall", "ps", "tt_test", "5 fF", 100.0, 900.0, 0.112],
    ["slew rise", "ps", "tt_test", "5 fF", 100.0, 900.0, 0.113],
    ["energy cycle", "fJ", "tt_test", "5 fF", 10.0, 90.0, 0.114],
    ["delay rise", "ps", "tt_test", "20 fF", 100.0, 900.0, 0.121],
    ["delay fall", "ps", "tt_test", "20 fF", 100.0, 900.0, 0.122],
    ["energy cycle", "fJ", "tt_test", "20 fF", 10.0, 90.0, 0.124],
    ["leakage", "pW", "tt_test", "A=0 B=0 Q=0", 400.0, 4.0, 100.0],
    ["leakage", "pW", "tt_test", "A=1 B=1 Q=1", 10.0, 20.0, 0.5],
    ["delay rise", "ps", "ss_test", "5 fF", 100.0, 900.0, 0.211],
    ["delay fall", "ps", "ss_test", "5 fF", 100.0, 900.0, 0.212],
    ["energy cycle", "fJ", "ss_test", "5 fF", 10.0, 90.0, 0.214],
    ["delay rise", "ps", "ss_test", "20 fF", 100.0, 900.0, 0.221],
    ["delay fall", "ps", "ss_test", "20 fF", 100.0, 900.0, 0.222],
    ["energy cycle", "fJ", "ss_test", "20 fF", 10.0, 90.0, 0.224],
    ["leakage", "pW", "ss_test", "A=0 B=0 Q=0", 3000.0, 10.0, 300.0],
    ["leakage", "pW", "ss_test", "A=1 B=1 Q=1", 150.0, 15.0, 10.0],
]
bounds = [
    { figure = "delay", limit = 0.8, ratio = 0.222, where = "delay fall, ss_test, 20 fF", met = true },
    { figure = "energy", limit = 0.2, ratio = 0.224, where = "energy cycle, ss_test, 20 fF", met = false },
]

[[cell]]
name = "test_th12"
kit = "test_or2"
area = { unit = "um2", library = 3.0, kit = 2.0, ratio = 1.5 }
figures = [
    ["delay rise", "ps", "tt_test", "5 fF", 1.0, 1.0, 1.0],
    ["delay fall", "ps", "tt_test", "5 fF", 1.0, 1.0, 1.0],
    ["energy cycle", "fJ", "tt_test", "5 fF", 1.0, 1.0, 1.0],
    ["delay rise", "ps", "tt_test", "20 fF", 1.0, 1.0, 1.0],
    ["delay fall", "ps", "tt_test", "20 fF", 1.0, 1.0, 1.0],
    ["energy cycle", "fJ", "tt_test", "20 fF", 1.0, 1.0, 1.0],
    ["leakage", "pW", "tt_test", "A=0 B=0 Q=0", 1.0, 1.0, 1.0],
    ["delay rise", "ps", "ss_test", "5 fF", 1.0, 1.0, 1.0],
    ["delay fall", "ps", "ss_test", "5 fF", 1.0, 1.0, 1.0],
    ["energy cycle", "fJ", "ss_test", "5 fF", 1.0, 1.0, 1.0],
    ["delay rise", "ps", "ss_test", "20 fF", 1.0, 1.0, 1.0],
    ["delay fall", "ps", "ss_test", "20 fF", 1.0, 1.0, 1.0],
    ["energy cycle", "fJ", "ss_test", "20 fF", 1.0, 1.0, 1.0],
    ["leakage", "pW", "ss_test", "A=0 B=0 Q=0", 1.0, 1.0, 1.0],
]
bounds = [
    { figure = "delay", limit = 1.0, ratio = 1.0, where = "delay rise, tt_test, 5 fF", met = true },
]
