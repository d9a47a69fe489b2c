"""The cocotb test module of the controller's RTL: one test, `job`, runs the cases of a job file
($EVENT_JOB, written by model/event.py's run_job) one after another in one Icarus run, each around
the event model (model/event.py: simulate), and appends each trace to the job's result file as one
JSON line when its case ends (so a crash leaves the finished ones, and no trace is written twice).
The logic bench (logic/bench.py) and the model bench's run_lock and run_hold both use it."""
import json
import os
import time

import cocotb

import event


@cocotb.test()
async def job(dut):
    with open(os.environ["EVENT_JOB"]) as f:
        spec = json.load(f)
    open(spec["result"], "w").close()
    for case in spec["cases"]:
        dut._log.info("case %s", case.get("name", "?"))
        t0 = time.process_time()
        tr = await event.simulate(dut, spec["fig"], case)
        tr["cpu_s"] = time.process_time() - t0   # this process's CPU seconds for the case
        with open(spec["result"], "a") as out:
            out.write(json.dumps(tr) + "\n")
