#!/usr/bin/env bash
# Papavol model tests
cd "$(dirname "$0")/../.." || exit 1
python3 tests/model/test_model.py
