"""Switching sequences"""
