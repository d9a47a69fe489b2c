"""The cocotb test module of the controller's RTL: one test, `job`, runs the cases of a job file
($EVENT_JOB, written by model/event.py's run_job) one after another in one Icarus run, each around
the event model (model/event.py: simulate), and writes their traces to the job's result file.
The logic bench (logic/bench.py) and the model bench's run_lock and run_hold both use it."""
import json
import os

import cocotb

import event


@cocotb.test()
async def job(dut):
    with open(os.environ["EVENT_JOB"]) as f:
        spec = json.load(f)
    traces = []
    for case in spec["cases"]:
        dut._log.info("case %s", case.get("name", "?"))
        traces.append(await event.simulate(dut, spec["fig"], case))
        # written after every case, so a crash leaves the finished ones
        with open(spec["result"], "w") as out:
            json.dump(traces, out)
