import loop
from simulate import Corner, SimulationError, cpu_seconds, run_bench

# The reference edge reaches mid-supply about 50 ps after its source starts, so a leading
# reference needs more lead than fb does for the same start error.
LEAD = 400e-12


def main():
    corner = Corner.from_environment()
    if corner.name != "tt":
        raise SimulationError(f"loop_tt runs at tt, not at {corner.name}")

    # the reference leads, where the loop bench starts with fb leading
    for name, value in loop.run(corner, -LEAD).items():
        print(f"{name} = {value}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    run_bench("loop_tt", main)
