# ------------------------------------------------------------------------------------------------
# tests/conftest.py
# Test paths
# ------------------------------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
