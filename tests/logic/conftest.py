# the cocotb cases here run inside the simulator under benches/logic.py, not under pytest
collect_ignore_glob = ["test_*.py"]
