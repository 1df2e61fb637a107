"""JOIDS measurements"""
