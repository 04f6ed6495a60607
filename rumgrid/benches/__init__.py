"""Benches of the extracted block"""
