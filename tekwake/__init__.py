"""tekwake-dac measurement"""
