"""CTIA frame-difference cell"""
