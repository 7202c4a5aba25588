"""Schematic views"""
