"""Blocks built from the library"""
