# Logic bench could not import its cases

After the benches moved into packages, the logic bench runs as `python3 -m tests.logic.run_logic`.
cocotb hands the simulator the Python path of the process that starts it, and that path no longer
held `tests/logic`, so Icarus stopped with "No module named 'logic_cases'" and the bench printed no
figures. The bench now names its cases `tests.logic.logic_cases`, and when it is started as a
script it puts the project's root on the path first, so both ways of starting it work.
