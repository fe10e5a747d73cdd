import loop
from simulate import Corner, SimulationError, cpu_seconds, run_bench

# band code from the vco bench at tt
BAND = {"tt": 13}


def main():
    corner = Corner.from_environment()
    if corner.name not in BAND:
        raise SimulationError(f"no preset band at {corner.name}")

    # the reference leads, where the loop bench starts with fb leading
    for name, value in loop.run(corner, -loop.LEAD, BAND[corner.name]).items():
        print(f"{name} = {value}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    run_bench("loop_tt", main)
