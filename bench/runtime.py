"""Post script of the benches that print all their figures themselves: adds the run's time."""
import samples

if __name__ == "__main__":
    samples.report({})
