#!/usr/bin/env bash
# Papavol model: the model's own tests (plain Python, no simulation).
cd "$(dirname "$0")/../.." || exit 1
python3 tests/model/test_model.py
