import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from stilmon_comp_stage import build

if __name__ == "__main__":
    build("stilmon_comp_stage_wide")
