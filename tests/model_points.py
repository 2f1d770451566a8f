"""The model-check points (tests/cases/model_points.toml), for tests/test_model_check.py and tests/test_faults.py."""
import tomllib
from pathlib import Path

from hilo_corner.sample import Condition

MODEL_POINTS_FILE = Path(__file__).resolve().parent / "cases" / "model_points.toml"
MODEL_POINTS = [Condition(*point) for point in tomllib.loads(MODEL_POINTS_FILE.read_text())["points"]]
